* Cosal fine delay stage
.subckt cosal_fine in
+ ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12 ftq13 ftq14
+ out vdd vss

* Each load switch is a transmission gate, not an NMOS alone. Through an NMOS the
* load charges only to vdd minus a threshold, and the range then came out the same
* in ps at ss and ff. Regular-threshold devices keep the range in step with the
* coarse line across corners.

* inverter
XMP0 out in vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ recharges all 15 loads within half of 1.25 ns at ss; 7 um left the range at 1.13 coarse steps
XMN0 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the LSB and the range, 1.33 coarse steps at ss; low threshold, so it trips early on the mux output's slow rise

* load 0
XMIP0 ftqb0 ftq0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMIN0 ftqb0 ftq0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0 out ftq0 load0 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ settles the load within the edge
XMT0 out ftqb0 load0 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near the supply only the PMOS conducts, and at ss and 800 MHz the slow mux output leaves a short low phase; at 1 um the range at coarse code 0 with 200 mV a side was 1.17 coarse steps
XMC0 vss load0 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about 5 fF; the 15 loads give 1.33 coarse steps of range at ss and 800 MHz, 1.24 with 200 mV a side
* load 1
XMIP1 ftqb1 ftq1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 ftqb1 ftq1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 out ftq1 load1 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT1 out ftqb1 load1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC1 vss load1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 2
XMIP2 ftqb2 ftq2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 ftqb2 ftq2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 out ftq2 load2 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT2 out ftqb2 load2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC2 vss load2 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 3
XMIP3 ftqb3 ftq3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 ftqb3 ftq3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 out ftq3 load3 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT3 out ftqb3 load3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC3 vss load3 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 4
XMIP4 ftqb4 ftq4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4 ftqb4 ftq4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 out ftq4 load4 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT4 out ftqb4 load4 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC4 vss load4 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 5
XMIP5 ftqb5 ftq5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5 ftqb5 ftq5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 out ftq5 load5 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT5 out ftqb5 load5 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC5 vss load5 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 6
XMIP6 ftqb6 ftq6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN6 ftqb6 ftq6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 out ftq6 load6 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT6 out ftqb6 load6 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC6 vss load6 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 7
XMIP7 ftqb7 ftq7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN7 ftqb7 ftq7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7 out ftq7 load7 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT7 out ftqb7 load7 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC7 vss load7 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 8
XMIP8 ftqb8 ftq8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN8 ftqb8 ftq8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 out ftq8 load8 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT8 out ftqb8 load8 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC8 vss load8 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 9
XMIP9 ftqb9 ftq9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN9 ftqb9 ftq9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS9 out ftq9 load9 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT9 out ftqb9 load9 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC9 vss load9 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 10
XMIP10 ftqb10 ftq10 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN10 ftqb10 ftq10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS10 out ftq10 load10 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT10 out ftqb10 load10 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC10 vss load10 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 11
XMIP11 ftqb11 ftq11 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN11 ftqb11 ftq11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS11 out ftq11 load11 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT11 out ftqb11 load11 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC11 vss load11 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 12
XMIP12 ftqb12 ftq12 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN12 ftqb12 ftq12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS12 out ftq12 load12 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT12 out ftqb12 load12 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC12 vss load12 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 13
XMIP13 ftqb13 ftq13 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN13 ftqb13 ftq13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS13 out ftq13 load13 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT13 out ftqb13 load13 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC13 vss load13 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
* load 14
XMIP14 ftqb14 ftq14 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN14 ftqb14 ftq14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS14 out ftq14 load14 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMT14 out ftqb14 load14 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC14 vss load14 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18

Cw0 out vss 2f $ wire, estimate

.ends cosal_fine
