* Cosal static phase error testbench

* The default swing, 200 mV a side, is the input at which the receiver skews most.
.param period=1.25n code=1 fine=3 cm=0.9 swing=0.2 start=0.2n settle=6 cycles=2
.csparam period={period}
.csparam supply={vdd}
.csparam code={code}
.csparam fine={fine}
.csparam start={start}
.csparam settle={settle}
.csparam cycles={cycles}

Vdd vdd 0 {vdd}

* drive the forwarded clock, swing p-p each side around cm, 60 ps 20-80% edges
Vinp clock_p 0 pulse({cm-swing/2} {cm+swing/2} {start} 100p 100p {period/2-100p} {period})
Vinn clock_n 0 pulse({cm+swing/2} {cm-swing/2} {start} 100p 100p {period/2-100p} {period})
* hold both inputs at cm for the operating point, so the receiver's coupling
* capacitors start charged to the input's mean, then step to the first level
Vstartp src_p clock_p pulse({swing/2} 0 0 1p 1p 1 2)
Vstartn src_n clock_n pulse({-swing/2} 0 0 1p 1p 1 2)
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

* add the wire to the detector reference input
Cwref clkb 0 4f $ wire, estimate

* load the mux output with the retime and sample clock inputs of cosal_codereg
XMRc_p rclk_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMRc_n rclk_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMRs_p sample_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRs_n sample_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load clk_smp with 200 fF of samplers, the route and the wire to the detector
XCsmp0 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF each at tt
XCsmp1 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp2 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp3 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cwsmp clk_smp 0 20f $ wire, estimate
Cwfb clk_smp 0 4f $ wire, estimate

* hold the codes with copies of the code register's output stages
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


* place the detector, ref = clkb and fb = clk_smp
* Its supply is at 0 V for the operating point and steps up at once. Both inputs
* are high there, where its latches balance and the operating point fails to
* converge in some mismatch samples. The measured cycles come long after.
Vpd vdd_pd 0 pulse(0 {vdd} 0 10p 10p 1 2)
Xpd clkb clk_smp early late vdd_pd 0 cosal_pd

* load early and late with their routes and copies of the divider's capture input
* The input transmission gate passes as in tracking, and the one that feeds back
* the held output is off.
Cwearly early 0 5f $ wire, estimate
Cwlate late 0 5f $ wire, estimate
XMEarly_tn early_d vdd early 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEarly_tp early_d 0 early vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEarly_hn early_d 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEarly_hp early_d vdd 0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEarly_p early_x early_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEarly_n early_x early_d 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLate_tn late_d vdd late 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLate_tp late_d 0 late vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLate_hn late_d 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLate_hp late_d vdd 0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLate_p late_x late_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLate_n late_x late_d 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.options method=trap

.control
let stop = start + (settle + cycles) * period + 0.8e-9
set tstop = "$&stop"
let lsb_guess = 8e-12
let coarse_now = code
let fine_now = fine
let runs = 0
let coarse_moves = 0
let moved = 0
let failed = 0
let found = 0
let decisions = unitvec(16) * 9
let errors = unitvec(16) * 0
let rx_parts = unitvec(16) * 0
let pd_parts = unitvec(16) * 0

while found eq 0
  if runs ge 12
    echo "phase: no balance after $&runs transients"
    let failed = 1
    break
  end

  * run one code
  alterparam code = $&coarse_now
  alterparam fine = $&fine_now
  reset
  save v(clk) v(clkb) v(clk_smp) v(early) v(late) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
  tran 2p $tstop 0 6.25p
  let runs = runs + 1
  source $ROOT/benches/phase_edges.ctl
  let error_ps = run_error * 1e12
  let pd_ps = run_pd * 1e12
  echo "phase: code ($&coarse_now, $&fine_now), error $&error_ps ps, clk_smp less clkb $&pd_ps ps, decision $&run_decision"
  if run_valid eq 0
    echo "phase: an edge or decision of code ($&coarse_now, $&fine_now) is missing or invalid"
    let failed = 1
    break
  end
  let decisions[$&fine_now] = run_decision
  let errors[$&fine_now] = run_error
  let rx_parts[$&fine_now] = run_rx
  let pd_parts[$&fine_now] = run_pd

  * check that clk_smp follows the same edge, from tap times that rise in order
  let half = supply / 2
  let t_tap_before = t_clk
  let k = 1
  while k le coarse_now
    let t_tap = -1
    meas tran t_tap when v(tap$&k)=$&half rise=1 from=$&t_clk
    if t_tap le t_tap_before
      echo "phase: the taps up to code $&coarse_now do not rise in order after clk"
      let failed = 1
      break
    end
    let t_tap_before = t_tap
    let k = k + 1
  end
  if failed eq 0 and t_tap_before - t_clk ge period / 2
    echo "phase: tap $&coarse_now rises more than half a period after clk"
    let failed = 1
  end
  if failed eq 1
    break
  end

  * move the first probe by the tap times when its fine code cannot reach lock
  * Each coarse code is judged by the fine code that would balance it, and the
  * one nearest balance with that fine code in range is taken. Code 0 is mux0,
  * a receiver output beside clk, so its time is taken one tap step before tap 1.
  if runs eq 1
    let fine_estimate = fine_now - floor(run_error / lsb_guess + 0.5)
    if fine_estimate lt 0 or fine_estimate gt 15
      let t_base = t_tap_before
      let t_tap = -1
      meas tran t_tap when v(tap1)=$&half rise=1 from=$&t_clk
      let t_tap1 = t_tap
      meas tran t_tap when v(tap2)=$&half rise=1 from=$&t_clk
      let t_tap0 = 2 * t_tap1 - t_tap
      if coarse_now eq 0
        let t_base = t_tap0
      end
      let best = -1
      let best_error = period
      let t_tap = t_tap0
      let t_tap_before = t_tap0
      let k = 0
      while k lt 32
        if k gt 0
          let t_tap = -1
          meas tran t_tap when v(tap$&k)=$&half rise=1 from=$&t_clk
        end
        if t_tap lt t_tap_before
          break
        end
        let estimate_error = t_tap - t_base + run_error
        let estimate_fine = fine_now - floor(estimate_error / lsb_guess + 0.5)
        if estimate_fine ge 0 and estimate_fine le 15 and abs(estimate_error) lt best_error
          let best = k
          let best_error = abs(estimate_error)
          let best_fine = estimate_fine
        end
        if estimate_error gt period / 4
          break
        end
        let t_tap_before = t_tap
        let k = k + 1
      end
      if best ge 0 and best ne coarse_now
        let coarse_now = best
        let fine_now = best_fine
        let decisions = unitvec(16) * 9
        echo "phase: estimated lock code ($&coarse_now, $&fine_now) from the tap times"
        continue
      end
    end
  end

  * stop at two adjacent fine codes whose decisions differ
  let k = 0
  while k lt 15
    if decisions[k] ne 9 and decisions[k+1] ne 9 and decisions[k] ne decisions[k+1]
      let found = 1
      let low_coarse = coarse_now
      let low_fine = k
      let low = k
      let high = k + 1
      let error_low = errors[low]
      let error_high = errors[high]
      let rx_low = rx_parts[low]
      let rx_high = rx_parts[high]
      let pd_low = pd_parts[low]
      let pd_high = pd_parts[high]
      break
    end
    let k = k + 1
  end
  if found eq 1
    break
  end

  * bisect between the nearest known codes whose decisions differ
  let below = -1
  let above = -1
  let k = 0
  while k lt 16
    if decisions[k] ne 9
      if below ge 0
        if decisions[k] ne decisions[below]
          let above = k
          break
        end
      end
      let below = k
    end
    let k = k + 1
  end
  if above ge 0
    let fine_now = floor((below + above) / 2)
    continue
  end

  * step towards the balance, one LSB at least, while every known code agrees
  let lowest = 16
  let highest = -1
  let k = 0
  while k lt 16
    if decisions[k] ne 9
      let lowest = lowest + (k - lowest) * (k lt lowest)
      let highest = k
    end
    let k = k + 1
  end
  let side = decisions[highest]
  let lsb = lsb_guess
  if highest gt lowest
    let lsb = (errors[highest] - errors[lowest]) / (highest - lowest)
    let lsb = lsb + (lsb_guess - lsb) * (lsb lt 1e-12)
  end

  * keep the end codes for a lock across a carry
  if (side ge 0 and highest eq 15) or (side lt 0 and lowest eq 0)
    let direction = 1 - 2 * (side lt 0)
    let edge = 15 * (direction gt 0)
    if moved eq -direction
      * the balance lies between the fine ranges of two coarse codes
      let found = 1
      echo "phase: the balance lies across the carry"
      if direction gt 0
        let low_coarse = coarse_now
        let low_fine = 15
        let error_low = errors[15]
        let rx_low = rx_parts[15]
        let pd_low = pd_parts[15]
        let error_high = kept_error
        let rx_high = kept_rx
        let pd_high = kept_pd
      else
        let low_coarse = coarse_now - 1
        let low_fine = 15
        let error_low = kept_error
        let rx_low = kept_rx
        let pd_low = kept_pd
        let error_high = errors[0]
        let rx_high = rx_parts[0]
        let pd_high = pd_parts[0]
      end
      break
    end
    let kept_error = errors[edge]
    let kept_rx = rx_parts[edge]
    let kept_pd = pd_parts[edge]
    let coarse_now = coarse_now + direction
    let coarse_moves = coarse_moves + 1
    let moved = direction
    if coarse_now lt 0 or coarse_now gt 31 or coarse_moves gt 3
      echo "phase: no balance within the coarse codes tried"
      let failed = 1
      break
    end
    * start near the same delay, as the fine range spans about 1.3 coarse steps
    let fine_now = 3 + 9 * (direction lt 0)
    let decisions = unitvec(16) * 9
    continue
  end
  if side gt 0
    let step = floor(-pd_parts[highest] / lsb + 0.5)
    let fine_now = highest + step + (1 - step) * (step lt 1)
  end
  if side lt 0
    let step = floor(pd_parts[lowest] / lsb + 0.5)
    let fine_now = lowest - step - (1 - step) * (step lt 1)
  end
  if side eq 0
    let fine_now = highest + 1
    if highest eq 15
      let fine_now = lowest - 1
    end
  end
  let fine_now = fine_now * (fine_now ge 0)
  let fine_now = fine_now + (15 - fine_now) * (fine_now gt 15)
end

* report the worse of the two codes about the balance
echo "phase_trans = $&runs"
if failed eq 0 and found eq 1
  let static_error_ps = abs(error_low) * 1e12
  if abs(error_high) gt abs(error_low)
    let static_error_ps = abs(error_high) * 1e12
  end
  let rx_part_ps = (rx_low + rx_high) / 2 * 1e12
  let pd_part_ps = pd_low * 1e12
  if abs(pd_high) lt abs(pd_low)
    let pd_part_ps = pd_high * 1e12
  end
  let pd_mid_ps = (pd_low + pd_high) / 2 * 1e12
  let error_low_ps = error_low * 1e12
  let error_high_ps = error_high * 1e12
  echo "lock_coarse = $&low_coarse"
  echo "lock_fine = $&low_fine"
  echo "error_low_ps = $&error_low_ps"
  echo "error_high_ps = $&error_high_ps"
  echo "static_error_ps = $&static_error_ps"
  echo "rx_part_ps = $&rx_part_ps"
  echo "pd_part_ps = $&pd_part_ps"
  echo "pd_mid_ps = $&pd_mid_ps"
else
  echo "phase: no pair of codes about the balance, so no static error is reported"
end
rusage everything
.endc

.end
