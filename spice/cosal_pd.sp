* Cosal phase detector
.subckt cosal_pd ref fb early late vdd vss

* Each input passes four inverters, alike for ref and fb but for the input
* PMOS. In the loop fb (clk_smp) rises in 70 to 125 ps and ref (clkb) in 50 to
* 80 ps. An input inverter that is slow against its input edge adds a delay
* that grows with the edge, so the input NMOS is wide and of minimum length,
* with one small inverter as its only load, and switches early in the slow
* edge. While the slow fb edge rises, the input PMOS still conducts against
* that NMOS, so the fb input's PMOS is narrower than the ref input's. The
* first two stages are sized for matching as well, since mismatch there is
* read against the slow edge of fb. Keep the copies of the ref input inverter
* on clk and in the receiver's mux0 load, and of the fb input inverter on
* clk_smp in the benches, equal to them.

* input inverters
XMi1n ref_a ref vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast pull-down against the slow fb edge, 0.45 um2 for matching, 5.6 fF of input at tt
XMi1p ref_a ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low threshold, restores ref_a between edges; three times the minimum width, as its copies on clk and mux0
XMi2n fb_a fb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMi1n
XMi2p fb_a fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrower than XMi1p, so it fights the slow fb edge less; at 1.26 um the detector read -3.4 ps of offset at ss

* second inverters, the only load of the input inverters
XMj1n ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, trip point sigma about 14 mV at ss and -40 C, still a light load
XMj1p ref_b ref_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS
XMj2n fb_b fb_a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMj1n
XMj2p fb_b fb_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMj1p

* third inverters, drive the delay inverters and the window
XMk1n ref_n ref_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out 1.8 from the second stage
XMk1p ref_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS
XMk2n fb_n fb_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMk1n
XMk2p fb_n fb_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMk1p

* delay inverters into the latches
XMd1n ref_d ref_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives both latches
XMd1p ref_d ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS, so both edges of ref_d match
XMd2n fb_d fb_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMd1n
XMd2p fb_d fb_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMd1p
XXAa1a a_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ latch a, resets a_fb while fb is low; 1.2 um brings the node back to the supply before the next edge at 800 MHz at ss with the drawn wire, where 0.7 um left it 0.14 V low and read 6.5 ps of offset
XXAa1b a_fb a_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cross-coupled, 0.7 um against 0.6 um in XXAa2b; with both at 0.65 um the dead zone at ss widened
XXAa1c a_fb fb_d a_fb_s vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input and cross-coupled NMOS 4 um, so the pair regenerates within the window at ss; at 2 um a decision 0.1 ps from its threshold was still open when the window closed
XXAa1d a_fb_s a_ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXAa2a a_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XXAa1a
XXAa2b a_ref a_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the narrower of the pair
XXAa2c a_ref ref_d a_ref_s vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XXAa1c
XXAa2d a_ref_s a_fb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXAb1a b_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XXAa1a
XXAb1b b_fb b_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ latch b, mirror of latch a: narrower on the fb side, so ref must lead to win b
XXAb1c b_fb fb_d b_fb_s vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XXAa1c
XXAb1d b_fb_s b_ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXAb2a b_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XXAa1a
XXAb2b b_ref b_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XXAa1b
XXAb2c b_ref ref_d b_ref_s vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XXAa1c
XXAb2d b_ref_s b_fb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMw1 window ref_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ window low while either inverted input is high, minimum for its small load
XMw2 window fb_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw3 window_s ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS pair raises the window once both inputs are high, four times XMw1
XMw4 window fb_n window_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQe1 early_s b_fb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early_x rises only when fb has won both latches, series PMOS twice the NMOS; b_fb on top mirrors a_ref in the late path
XQe2 early_x a_fb early_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQe3 early_x window early_t vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down enabled by the window, high once both inputs are high
XQe4 early_t a_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down while fb has lost either latch
XQe5 early_t b_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe6 early_q early_x vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second NC2MOS stage, drives only the output inverter
XQe7 early_q window early_u vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe8 early_u early_x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe9n early early_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter into 5 fF of route and the divider's capture gate
XQe9p early early_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XQl1 late_s a_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late path, mirror of the early path
XQl2 late_x b_ref late_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQl3 late_x window late_t vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl4 late_t a_ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl5 late_t b_ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl6 late_q late_x vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQl7 late_q window late_u vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl8 late_u late_x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl9n late late_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQl9p late late_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
