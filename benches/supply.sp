* Cosal supply ripple testbench

.param period=2n code=1 fine=8 ripple_mv=0 settle=20n window=100n flat_window=20n
.csparam period={period}
.csparam supply={vdd}
.csparam settle={settle}
.csparam window={window}
.csparam flat_window={flat_window}

* Feed every block, load and code driver from this one source, so the ripple
* reaches the whole path and nothing else holds a clean rail.
Vdd vdd 0 sin({vdd} {ripple_mv*0.5m} 10Meg 0 0 0)

* drive the forwarded clock, 400 mV each side at 0.9 V, 60 ps 20-80% edges
Vinp clock_p 0 pulse(0.7 1.1 0.2n 100p 100p {period/2-100p} {period})
Vinn clock_n 0 pulse(1.1 0.7 0.2n 100p 100p {period/2-100p} {period})
* hold both inputs at cm for the operating point, so the receiver's coupling
* capacitors start charged to the input's mean, then step to the first level
Vstartp src_p clock_p pulse(0.2 0 0 1p 1p 1 2)
Vstartn src_n clock_n pulse(-0.2 0 0 1p 1p 1 2)
XRp src_p in_p sky130_fd_pr__res_generic_po W=2 L=2.08 $ 50 ohm
XRn src_n in_n sky130_fd_pr__res_generic_po W=2 L=2.08
XCpadp in_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF pad
XCpadn in_n 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* place the line
Xrx in_p in_n clk clkb mux0 vdd 0 cosal_rx
Xcoarse clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd 0 cosal_coarse
Xmux mux0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 sel0 sel1 sel2 sel3
+ sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 mux_out vdd 0 cosal_mux
Xfine mux_out ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10
+ ftq11 ftq12 ftq13 ftq14 fine_out vdd 0 cosal_fine
Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf

* add the receiver wires of cosal_analog
Cwclk clk 0 12f $ wire, estimate
Cwclkb clkb 0 12f $ wire, estimate
Cwmux0 mux0 0 6f $ wire, estimate

* balance clk against the detector input and its wire on clkb
XMBal_p balance clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBal_n balance clk 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwbal clk 0 4f $ wire, estimate, matches Cwref

* balance clk against the TDC's clock load on clkb, as cosal_analog does
XMBtdc_p balance_tdc clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBtdc_n balance_tdc clk 0 0 sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

* load clk with the divider's clock input, and clkb with its balance dummy
XMDiv_p div_copy clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDiv_n div_copy clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDivb_p divb_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDivb_n divb_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load every tap with a copy of one TDC flip-flop input pair
XMTp0 tdc0 clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn0 tdc0 clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp1 tdc1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn1 tdc1 tap1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp2 tdc2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn2 tdc2 tap2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp3 tdc3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn3 tdc3 tap3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp4 tdc4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn4 tdc4 tap4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp5 tdc5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn5 tdc5 tap5 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp6 tdc6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn6 tdc6 tap6 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp7 tdc7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn7 tdc7 tap7 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp8 tdc8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn8 tdc8 tap8 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp9 tdc9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn9 tdc9 tap9 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp10 tdc10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn10 tdc10 tap10 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp11 tdc11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn11 tdc11 tap11 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp12 tdc12 tap12 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn12 tdc12 tap12 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp13 tdc13 tap13 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn13 tdc13 tap13 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp14 tdc14 tap14 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn14 tdc14 tap14 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp15 tdc15 tap15 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn15 tdc15 tap15 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp16 tdc16 tap16 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn16 tdc16 tap16 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp17 tdc17 tap17 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn17 tdc17 tap17 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp18 tdc18 tap18 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn18 tdc18 tap18 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp19 tdc19 tap19 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn19 tdc19 tap19 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp20 tdc20 tap20 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn20 tdc20 tap20 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp21 tdc21 tap21 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn21 tdc21 tap21 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp22 tdc22 tap22 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn22 tdc22 tap22 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp23 tdc23 tap23 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn23 tdc23 tap23 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp24 tdc24 tap24 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn24 tdc24 tap24 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp25 tdc25 tap25 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn25 tdc25 tap25 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp26 tdc26 tap26 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn26 tdc26 tap26 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp27 tdc27 tap27 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn27 tdc27 tap27 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp28 tdc28 tap28 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn28 tdc28 tap28 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp29 tdc29 tap29 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn29 tdc29 tap29 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp30 tdc30 tap30 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn30 tdc30 tap30 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp31 tdc31 tap31 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn31 tdc31 tap31 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load clkb with the TDC's whole clock load: the gate, enabled, its latch clock
* and the clkb devices of its gate latch
XMBg_p gate_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBg_pe gate_copy vdd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the gate's enable PMOS, off
XMBg_n gate_copy clkb gate_s 0 sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMBg_ne gate_s vdd 0 0 sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ the gate's enable NMOS, on
Cwgate gate_copy 0 10f $ wire, estimate
XMBd_p drive_copy gate_copy vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the four sampling clock drivers' gates
XMBd_n drive_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBl_p latch_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBl_n latch_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBt_p en_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate latch's clkb device
XMBt_n en_copy clkb keep_copy 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its keeper's clkb device
XMBt_h en_copy 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latch output high, as with the gate enabled

* load clkb with the detector reference input
XMBr_p ref_copy clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBr_n ref_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwref clkb 0 4f $ wire, estimate

* load the mux output with the retime and sample clock inputs of cosal_codereg
XMRc_p rclk_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMRc_n rclk_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMRs_p sample_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRs_n sample_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load clk_smp with 200 fF of samplers, the route and the detector feedback input
XCsmp0 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF each at tt
XCsmp1 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp2 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp3 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cwsmp clk_smp 0 20f $ wire, estimate
Cwfb clk_smp 0 4f $ wire, estimate
XMFb_p fb_copy clk_smp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMFb_n fb_copy clk_smp 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold the codes with copies of the code register's output stages
* The stages sit on the rippled supply, so the select and fine-load gates see
* the ripple as they do on chip. Only their static inputs come from sources.
Vsel0 sel_in0 0 {code==0 ? 0 : vdd}
XRsel0 sel_in0 sel_gate0 sky130_fd_pr__res_generic_po W=1 L=20 $ 1 kohm
XMSp0 sel0 sel_gate0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the code register's select output stage
XMSn0 sel0 sel_gate0 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel1 sel_in1 0 {code==1 ? 0 : vdd}
XRsel1 sel_in1 sel_gate1 sky130_fd_pr__res_generic_po W=1 L=20
XMSp1 sel1 sel_gate1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn1 sel1 sel_gate1 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel2 sel_in2 0 {code==2 ? 0 : vdd}
XRsel2 sel_in2 sel_gate2 sky130_fd_pr__res_generic_po W=1 L=20
XMSp2 sel2 sel_gate2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn2 sel2 sel_gate2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel3 sel_in3 0 {code==3 ? 0 : vdd}
XRsel3 sel_in3 sel_gate3 sky130_fd_pr__res_generic_po W=1 L=20
XMSp3 sel3 sel_gate3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn3 sel3 sel_gate3 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel4 sel_in4 0 {code==4 ? 0 : vdd}
XRsel4 sel_in4 sel_gate4 sky130_fd_pr__res_generic_po W=1 L=20
XMSp4 sel4 sel_gate4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn4 sel4 sel_gate4 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel5 sel_in5 0 {code==5 ? 0 : vdd}
XRsel5 sel_in5 sel_gate5 sky130_fd_pr__res_generic_po W=1 L=20
XMSp5 sel5 sel_gate5 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn5 sel5 sel_gate5 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel6 sel_in6 0 {code==6 ? 0 : vdd}
XRsel6 sel_in6 sel_gate6 sky130_fd_pr__res_generic_po W=1 L=20
XMSp6 sel6 sel_gate6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn6 sel6 sel_gate6 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel7 sel_in7 0 {code==7 ? 0 : vdd}
XRsel7 sel_in7 sel_gate7 sky130_fd_pr__res_generic_po W=1 L=20
XMSp7 sel7 sel_gate7 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn7 sel7 sel_gate7 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel8 sel_in8 0 {code==8 ? 0 : vdd}
XRsel8 sel_in8 sel_gate8 sky130_fd_pr__res_generic_po W=1 L=20
XMSp8 sel8 sel_gate8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn8 sel8 sel_gate8 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel9 sel_in9 0 {code==9 ? 0 : vdd}
XRsel9 sel_in9 sel_gate9 sky130_fd_pr__res_generic_po W=1 L=20
XMSp9 sel9 sel_gate9 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn9 sel9 sel_gate9 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel10 sel_in10 0 {code==10 ? 0 : vdd}
XRsel10 sel_in10 sel_gate10 sky130_fd_pr__res_generic_po W=1 L=20
XMSp10 sel10 sel_gate10 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn10 sel10 sel_gate10 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel11 sel_in11 0 {code==11 ? 0 : vdd}
XRsel11 sel_in11 sel_gate11 sky130_fd_pr__res_generic_po W=1 L=20
XMSp11 sel11 sel_gate11 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn11 sel11 sel_gate11 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel12 sel_in12 0 {code==12 ? 0 : vdd}
XRsel12 sel_in12 sel_gate12 sky130_fd_pr__res_generic_po W=1 L=20
XMSp12 sel12 sel_gate12 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn12 sel12 sel_gate12 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel13 sel_in13 0 {code==13 ? 0 : vdd}
XRsel13 sel_in13 sel_gate13 sky130_fd_pr__res_generic_po W=1 L=20
XMSp13 sel13 sel_gate13 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn13 sel13 sel_gate13 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel14 sel_in14 0 {code==14 ? 0 : vdd}
XRsel14 sel_in14 sel_gate14 sky130_fd_pr__res_generic_po W=1 L=20
XMSp14 sel14 sel_gate14 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn14 sel14 sel_gate14 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel15 sel_in15 0 {code==15 ? 0 : vdd}
XRsel15 sel_in15 sel_gate15 sky130_fd_pr__res_generic_po W=1 L=20
XMSp15 sel15 sel_gate15 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn15 sel15 sel_gate15 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel16 sel_in16 0 {code==16 ? 0 : vdd}
XRsel16 sel_in16 sel_gate16 sky130_fd_pr__res_generic_po W=1 L=20
XMSp16 sel16 sel_gate16 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn16 sel16 sel_gate16 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel17 sel_in17 0 {code==17 ? 0 : vdd}
XRsel17 sel_in17 sel_gate17 sky130_fd_pr__res_generic_po W=1 L=20
XMSp17 sel17 sel_gate17 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn17 sel17 sel_gate17 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel18 sel_in18 0 {code==18 ? 0 : vdd}
XRsel18 sel_in18 sel_gate18 sky130_fd_pr__res_generic_po W=1 L=20
XMSp18 sel18 sel_gate18 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn18 sel18 sel_gate18 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel19 sel_in19 0 {code==19 ? 0 : vdd}
XRsel19 sel_in19 sel_gate19 sky130_fd_pr__res_generic_po W=1 L=20
XMSp19 sel19 sel_gate19 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn19 sel19 sel_gate19 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel20 sel_in20 0 {code==20 ? 0 : vdd}
XRsel20 sel_in20 sel_gate20 sky130_fd_pr__res_generic_po W=1 L=20
XMSp20 sel20 sel_gate20 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn20 sel20 sel_gate20 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel21 sel_in21 0 {code==21 ? 0 : vdd}
XRsel21 sel_in21 sel_gate21 sky130_fd_pr__res_generic_po W=1 L=20
XMSp21 sel21 sel_gate21 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn21 sel21 sel_gate21 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel22 sel_in22 0 {code==22 ? 0 : vdd}
XRsel22 sel_in22 sel_gate22 sky130_fd_pr__res_generic_po W=1 L=20
XMSp22 sel22 sel_gate22 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn22 sel22 sel_gate22 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel23 sel_in23 0 {code==23 ? 0 : vdd}
XRsel23 sel_in23 sel_gate23 sky130_fd_pr__res_generic_po W=1 L=20
XMSp23 sel23 sel_gate23 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn23 sel23 sel_gate23 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel24 sel_in24 0 {code==24 ? 0 : vdd}
XRsel24 sel_in24 sel_gate24 sky130_fd_pr__res_generic_po W=1 L=20
XMSp24 sel24 sel_gate24 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn24 sel24 sel_gate24 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel25 sel_in25 0 {code==25 ? 0 : vdd}
XRsel25 sel_in25 sel_gate25 sky130_fd_pr__res_generic_po W=1 L=20
XMSp25 sel25 sel_gate25 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn25 sel25 sel_gate25 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel26 sel_in26 0 {code==26 ? 0 : vdd}
XRsel26 sel_in26 sel_gate26 sky130_fd_pr__res_generic_po W=1 L=20
XMSp26 sel26 sel_gate26 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn26 sel26 sel_gate26 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel27 sel_in27 0 {code==27 ? 0 : vdd}
XRsel27 sel_in27 sel_gate27 sky130_fd_pr__res_generic_po W=1 L=20
XMSp27 sel27 sel_gate27 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn27 sel27 sel_gate27 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel28 sel_in28 0 {code==28 ? 0 : vdd}
XRsel28 sel_in28 sel_gate28 sky130_fd_pr__res_generic_po W=1 L=20
XMSp28 sel28 sel_gate28 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn28 sel28 sel_gate28 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel29 sel_in29 0 {code==29 ? 0 : vdd}
XRsel29 sel_in29 sel_gate29 sky130_fd_pr__res_generic_po W=1 L=20
XMSp29 sel29 sel_gate29 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn29 sel29 sel_gate29 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel30 sel_in30 0 {code==30 ? 0 : vdd}
XRsel30 sel_in30 sel_gate30 sky130_fd_pr__res_generic_po W=1 L=20
XMSp30 sel30 sel_gate30 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn30 sel30 sel_gate30 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vsel31 sel_in31 0 {code==31 ? 0 : vdd}
XRsel31 sel_in31 sel_gate31 sky130_fd_pr__res_generic_po W=1 L=20
XMSp31 sel31 sel_gate31 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMSn31 sel31 sel_gate31 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vftq0 ftq_in0 0 {fine>0 ? 0 : vdd}
XRftq0 ftq_in0 ftq_gate0 sky130_fd_pr__res_generic_po W=1 L=20
XMFp0 ftq0 ftq_gate0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ the code register's fine output stage
XMFn0 ftq0 ftq_gate0 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq1 ftq_in1 0 {fine>1 ? 0 : vdd}
XRftq1 ftq_in1 ftq_gate1 sky130_fd_pr__res_generic_po W=1 L=20
XMFp1 ftq1 ftq_gate1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn1 ftq1 ftq_gate1 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq2 ftq_in2 0 {fine>2 ? 0 : vdd}
XRftq2 ftq_in2 ftq_gate2 sky130_fd_pr__res_generic_po W=1 L=20
XMFp2 ftq2 ftq_gate2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn2 ftq2 ftq_gate2 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq3 ftq_in3 0 {fine>3 ? 0 : vdd}
XRftq3 ftq_in3 ftq_gate3 sky130_fd_pr__res_generic_po W=1 L=20
XMFp3 ftq3 ftq_gate3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn3 ftq3 ftq_gate3 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq4 ftq_in4 0 {fine>4 ? 0 : vdd}
XRftq4 ftq_in4 ftq_gate4 sky130_fd_pr__res_generic_po W=1 L=20
XMFp4 ftq4 ftq_gate4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn4 ftq4 ftq_gate4 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq5 ftq_in5 0 {fine>5 ? 0 : vdd}
XRftq5 ftq_in5 ftq_gate5 sky130_fd_pr__res_generic_po W=1 L=20
XMFp5 ftq5 ftq_gate5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn5 ftq5 ftq_gate5 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq6 ftq_in6 0 {fine>6 ? 0 : vdd}
XRftq6 ftq_in6 ftq_gate6 sky130_fd_pr__res_generic_po W=1 L=20
XMFp6 ftq6 ftq_gate6 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn6 ftq6 ftq_gate6 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq7 ftq_in7 0 {fine>7 ? 0 : vdd}
XRftq7 ftq_in7 ftq_gate7 sky130_fd_pr__res_generic_po W=1 L=20
XMFp7 ftq7 ftq_gate7 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn7 ftq7 ftq_gate7 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq8 ftq_in8 0 {fine>8 ? 0 : vdd}
XRftq8 ftq_in8 ftq_gate8 sky130_fd_pr__res_generic_po W=1 L=20
XMFp8 ftq8 ftq_gate8 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn8 ftq8 ftq_gate8 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq9 ftq_in9 0 {fine>9 ? 0 : vdd}
XRftq9 ftq_in9 ftq_gate9 sky130_fd_pr__res_generic_po W=1 L=20
XMFp9 ftq9 ftq_gate9 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn9 ftq9 ftq_gate9 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq10 ftq_in10 0 {fine>10 ? 0 : vdd}
XRftq10 ftq_in10 ftq_gate10 sky130_fd_pr__res_generic_po W=1 L=20
XMFp10 ftq10 ftq_gate10 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn10 ftq10 ftq_gate10 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq11 ftq_in11 0 {fine>11 ? 0 : vdd}
XRftq11 ftq_in11 ftq_gate11 sky130_fd_pr__res_generic_po W=1 L=20
XMFp11 ftq11 ftq_gate11 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn11 ftq11 ftq_gate11 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq12 ftq_in12 0 {fine>12 ? 0 : vdd}
XRftq12 ftq_in12 ftq_gate12 sky130_fd_pr__res_generic_po W=1 L=20
XMFp12 ftq12 ftq_gate12 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn12 ftq12 ftq_gate12 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq13 ftq_in13 0 {fine>13 ? 0 : vdd}
XRftq13 ftq_in13 ftq_gate13 sky130_fd_pr__res_generic_po W=1 L=20
XMFp13 ftq13 ftq_gate13 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn13 ftq13 ftq_gate13 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Vftq14 ftq_in14 0 {fine>14 ? 0 : vdd}
XRftq14 ftq_in14 ftq_gate14 sky130_fd_pr__res_generic_po W=1 L=20
XMFp14 ftq14 ftq_gate14 vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XMFn14 ftq14 ftq_gate14 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.options method=trap

.control
* estimate the lock code from the tap times at code 1, fine 8
echo "supply: tap times at code 1, fine 8, 500 MHz, no ripple"
save v(clk) v(clk_smp) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
tran 2p 9n 0 10p
let half = supply / 2
let target = period / 2
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_tap1 when v(tap1)=$&half rise=1 td=$&t_clk
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_tap1
let path_tap1 = t_smp - t_clk
let estimate_code = 1
let estimate_error = abs(path_tap1 - target)
let k = 2
while k lt 32
  meas tran t_tap when v(tap$&k)=$&half rise=1 td=$&t_clk
  let estimate = t_tap - t_tap1 + path_tap1
  if abs(estimate - target) lt estimate_error
    let estimate_code = k
    let estimate_error = abs(estimate - target)
  end
  if estimate gt target
    break
  end
  let k = k + 1
end
echo "supply: estimated lock code $&estimate_code"

* search the lock code from the estimate, coarse and fine
set start_code = "$&estimate_code"
source $ROOT/benches/supply_lock.ctl
if $lock_code lt 0
  echo "supply: no lock code found, so no figure is reported"
else
  let lock_path_ps = $lock_path * 1e12
  echo "lock_code = $lock_code"
  echo "lock_fine = $lock_fine"
  echo "lock_path_ps = $&lock_path_ps"
  alterparam code = $lock_code
  alterparam fine = $lock_fine

  * Time the input edges at the lock code, first a short run without ripple, whose
  * spread shows the numerical error, then one ripple period with ripple. The ripple
  * period is exactly 50 clock periods, so a second one would repeat the same phases.
  foreach millivolts 0 20
    let span = window
    if $millivolts eq 0
      let span = flat_window
    end
    let stop = settle + span + period
    set tstop = "$&stop"
    set span = "$&span"
    alterparam ripple_mv = $millivolts
    reset
    save v(in_p) v(in_n) v(clk) v(clk_smp)
    echo "supply: code $lock_code, fine $lock_fine, $millivolts mV ripple, from $&settle s for $span s"
    tran 2p $tstop 10n 10p

    * time the edges in the window
    source $ROOT/benches/supply_jitter.ctl
  end
end
echo "supply: jitter_pp_ps is deterministic, from a noiseless run with 20 mV of 10 MHz ripple, not random jitter"
rusage everything
.endc

.end
