* Cosal line testbench

.param period=1.25n code=0 fine=0 cm=0.9 swing=0.4 sweep=0
.csparam sweep={sweep}
.csparam vsupply={vdd}

* supply each block on its own for the power figures
Vrx vdd_rx 0 {vdd}
Vcoarse vdd_coarse 0 {vdd}
Vmux vdd_mux 0 {vdd}
Voutbuf vdd_outbuf 0 {vdd}
Vload vdd 0 {vdd}

* drive the forwarded clock, swing p-p each side around cm, 60 ps 20-80% edges
Vinp clock_p 0 pulse({cm-swing/2} {cm+swing/2} 0.2n 100p 100p {period/2-100p} {period})
Vinn clock_n 0 pulse({cm+swing/2} {cm-swing/2} 0.2n 100p 100p {period/2-100p} {period})
* hold both inputs at cm for the operating point, so the receiver's coupling
* capacitors start charged to the input's mean, then step to the first level
Vstartp src_p clock_p pulse({swing/2} 0 0 1p 1p 1 2)
Vstartn src_n clock_n pulse({-swing/2} 0 0 1p 1p 1 2)
XRp src_p in_p sky130_fd_pr__res_generic_po W=2 L=2.08 $ 50 ohm
XRn src_n in_n sky130_fd_pr__res_generic_po W=2 L=2.08
XCpadp in_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF pad
XCpadn in_n 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* place the line
Xrx in_p in_n tap0 clkb mux0 vdd_rx 0 cosal_rx
Xcoarse tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd_coarse 0 cosal_coarse
Xmux mux0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 sel0 sel1 sel2 sel3
+ sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 mux_out vdd_mux 0 cosal_mux
Xfine mux_out ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12 ftq13 ftq14 fine_out vdd_mux 0 cosal_fine
Xoutbuf fine_out clk_smp vdd_outbuf 0 cosal_outbuf

* add the receiver wires of cosal_analog
Cwclk tap0 0 12f $ wire, estimate
Cwclkb clkb 0 12f $ wire, estimate
Cwmux0 mux0 0 6f $ wire, estimate

* balance clk against the detector input and its wire on clkb
XMBal_p balance tap0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBal_n balance tap0 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwbal tap0 0 4f $ wire, estimate, matches Cwref

* balance clk against the TDC's clock load on clkb, as cosal_analog does
XMBtdc_p balance_tdc tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBtdc_n balance_tdc tap0 0 0 sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

* load clk with the divider's clock input, and clkb with its balance dummy
XMDiv_p div_copy tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDiv_n div_copy tap0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDivb_p divb_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDivb_n divb_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load every tap with a copy of one TDC flip-flop input pair
XMTp0 tdc0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn0 tdc0 tap0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* hold the codes as static levels behind 1 kohm
Vsel0 sel_src0 0 {code==0 ? vdd : 0}
XRsel0 sel_src0 sel0 sky130_fd_pr__res_generic_po W=1 L=20
Vsel1 sel_src1 0 {code==1 ? vdd : 0}
XRsel1 sel_src1 sel1 sky130_fd_pr__res_generic_po W=1 L=20
Vsel2 sel_src2 0 {code==2 ? vdd : 0}
XRsel2 sel_src2 sel2 sky130_fd_pr__res_generic_po W=1 L=20
Vsel3 sel_src3 0 {code==3 ? vdd : 0}
XRsel3 sel_src3 sel3 sky130_fd_pr__res_generic_po W=1 L=20
Vsel4 sel_src4 0 {code==4 ? vdd : 0}
XRsel4 sel_src4 sel4 sky130_fd_pr__res_generic_po W=1 L=20
Vsel5 sel_src5 0 {code==5 ? vdd : 0}
XRsel5 sel_src5 sel5 sky130_fd_pr__res_generic_po W=1 L=20
Vsel6 sel_src6 0 {code==6 ? vdd : 0}
XRsel6 sel_src6 sel6 sky130_fd_pr__res_generic_po W=1 L=20
Vsel7 sel_src7 0 {code==7 ? vdd : 0}
XRsel7 sel_src7 sel7 sky130_fd_pr__res_generic_po W=1 L=20
Vsel8 sel_src8 0 {code==8 ? vdd : 0}
XRsel8 sel_src8 sel8 sky130_fd_pr__res_generic_po W=1 L=20
Vsel9 sel_src9 0 {code==9 ? vdd : 0}
XRsel9 sel_src9 sel9 sky130_fd_pr__res_generic_po W=1 L=20
Vsel10 sel_src10 0 {code==10 ? vdd : 0}
XRsel10 sel_src10 sel10 sky130_fd_pr__res_generic_po W=1 L=20
Vsel11 sel_src11 0 {code==11 ? vdd : 0}
XRsel11 sel_src11 sel11 sky130_fd_pr__res_generic_po W=1 L=20
Vsel12 sel_src12 0 {code==12 ? vdd : 0}
XRsel12 sel_src12 sel12 sky130_fd_pr__res_generic_po W=1 L=20
Vsel13 sel_src13 0 {code==13 ? vdd : 0}
XRsel13 sel_src13 sel13 sky130_fd_pr__res_generic_po W=1 L=20
Vsel14 sel_src14 0 {code==14 ? vdd : 0}
XRsel14 sel_src14 sel14 sky130_fd_pr__res_generic_po W=1 L=20
Vsel15 sel_src15 0 {code==15 ? vdd : 0}
XRsel15 sel_src15 sel15 sky130_fd_pr__res_generic_po W=1 L=20
Vsel16 sel_src16 0 {code==16 ? vdd : 0}
XRsel16 sel_src16 sel16 sky130_fd_pr__res_generic_po W=1 L=20
Vsel17 sel_src17 0 {code==17 ? vdd : 0}
XRsel17 sel_src17 sel17 sky130_fd_pr__res_generic_po W=1 L=20
Vsel18 sel_src18 0 {code==18 ? vdd : 0}
XRsel18 sel_src18 sel18 sky130_fd_pr__res_generic_po W=1 L=20
Vsel19 sel_src19 0 {code==19 ? vdd : 0}
XRsel19 sel_src19 sel19 sky130_fd_pr__res_generic_po W=1 L=20
Vsel20 sel_src20 0 {code==20 ? vdd : 0}
XRsel20 sel_src20 sel20 sky130_fd_pr__res_generic_po W=1 L=20
Vsel21 sel_src21 0 {code==21 ? vdd : 0}
XRsel21 sel_src21 sel21 sky130_fd_pr__res_generic_po W=1 L=20
Vsel22 sel_src22 0 {code==22 ? vdd : 0}
XRsel22 sel_src22 sel22 sky130_fd_pr__res_generic_po W=1 L=20
Vsel23 sel_src23 0 {code==23 ? vdd : 0}
XRsel23 sel_src23 sel23 sky130_fd_pr__res_generic_po W=1 L=20
Vsel24 sel_src24 0 {code==24 ? vdd : 0}
XRsel24 sel_src24 sel24 sky130_fd_pr__res_generic_po W=1 L=20
Vsel25 sel_src25 0 {code==25 ? vdd : 0}
XRsel25 sel_src25 sel25 sky130_fd_pr__res_generic_po W=1 L=20
Vsel26 sel_src26 0 {code==26 ? vdd : 0}
XRsel26 sel_src26 sel26 sky130_fd_pr__res_generic_po W=1 L=20
Vsel27 sel_src27 0 {code==27 ? vdd : 0}
XRsel27 sel_src27 sel27 sky130_fd_pr__res_generic_po W=1 L=20
Vsel28 sel_src28 0 {code==28 ? vdd : 0}
XRsel28 sel_src28 sel28 sky130_fd_pr__res_generic_po W=1 L=20
Vsel29 sel_src29 0 {code==29 ? vdd : 0}
XRsel29 sel_src29 sel29 sky130_fd_pr__res_generic_po W=1 L=20
Vsel30 sel_src30 0 {code==30 ? vdd : 0}
XRsel30 sel_src30 sel30 sky130_fd_pr__res_generic_po W=1 L=20
Vsel31 sel_src31 0 {code==31 ? vdd : 0}
XRsel31 sel_src31 sel31 sky130_fd_pr__res_generic_po W=1 L=20
Vftq0 ftq_src0 0 {fine>0 ? vdd : 0}
XRftq0 ftq_src0 ftq0 sky130_fd_pr__res_generic_po W=1 L=20
Vftq1 ftq_src1 0 {fine>1 ? vdd : 0}
XRftq1 ftq_src1 ftq1 sky130_fd_pr__res_generic_po W=1 L=20
Vftq2 ftq_src2 0 {fine>2 ? vdd : 0}
XRftq2 ftq_src2 ftq2 sky130_fd_pr__res_generic_po W=1 L=20
Vftq3 ftq_src3 0 {fine>3 ? vdd : 0}
XRftq3 ftq_src3 ftq3 sky130_fd_pr__res_generic_po W=1 L=20
Vftq4 ftq_src4 0 {fine>4 ? vdd : 0}
XRftq4 ftq_src4 ftq4 sky130_fd_pr__res_generic_po W=1 L=20
Vftq5 ftq_src5 0 {fine>5 ? vdd : 0}
XRftq5 ftq_src5 ftq5 sky130_fd_pr__res_generic_po W=1 L=20
Vftq6 ftq_src6 0 {fine>6 ? vdd : 0}
XRftq6 ftq_src6 ftq6 sky130_fd_pr__res_generic_po W=1 L=20
Vftq7 ftq_src7 0 {fine>7 ? vdd : 0}
XRftq7 ftq_src7 ftq7 sky130_fd_pr__res_generic_po W=1 L=20
Vftq8 ftq_src8 0 {fine>8 ? vdd : 0}
XRftq8 ftq_src8 ftq8 sky130_fd_pr__res_generic_po W=1 L=20
Vftq9 ftq_src9 0 {fine>9 ? vdd : 0}
XRftq9 ftq_src9 ftq9 sky130_fd_pr__res_generic_po W=1 L=20
Vftq10 ftq_src10 0 {fine>10 ? vdd : 0}
XRftq10 ftq_src10 ftq10 sky130_fd_pr__res_generic_po W=1 L=20
Vftq11 ftq_src11 0 {fine>11 ? vdd : 0}
XRftq11 ftq_src11 ftq11 sky130_fd_pr__res_generic_po W=1 L=20
Vftq12 ftq_src12 0 {fine>12 ? vdd : 0}
XRftq12 ftq_src12 ftq12 sky130_fd_pr__res_generic_po W=1 L=20
Vftq13 ftq_src13 0 {fine>13 ? vdd : 0}
XRftq13 ftq_src13 ftq13 sky130_fd_pr__res_generic_po W=1 L=20
Vftq14 ftq_src14 0 {fine>14 ? vdd : 0}
XRftq14 ftq_src14 ftq14 sky130_fd_pr__res_generic_po W=1 L=20

.control

* run the minimum code at 800 MHz
* Time the sixth cycle, by which the receiver's coupling has settled from the
* start of the clock.
echo "line: code 0, fine 0, 800 MHz"
tran 4p 8.95n
let half = v(vdd)[0] / 2
let edge_lo = v(vdd)[0] * 0.2
let edge_hi = v(vdd)[0] * 0.8
let in_diff = v(in_p) - v(in_n)
meas tran t_in when in_diff=0 rise=6 td=0.1n
meas tran t_clk when v(tap0)=$&half rise=1 td=$&t_in
meas tran t_mux when v(mux_out)=$&half rise=1 td=$&t_clk
meas tran t_fine when v(fine_out)=$&half fall=1 td=$&t_mux
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_clk
meas tran t_lo when v(clk_smp)=$&edge_lo rise=1 td=$&t_clk
meas tran t_hi when v(clk_smp)=$&edge_hi rise=1 td=$&t_clk
meas tran t_clkb when v(clkb)=$&half rise=1 td=$&t_clk
let delay_min_ps = (t_smp - t_clk) * 1e12
set delay_min = "$&delay_min_ps"
let mux_ps = (t_mux - t_clk) * 1e12
let fine_ps = (t_fine - t_mux) * 1e12
let outbuf_ps = (t_smp - t_fine) * 1e12
let outbuf_edge_ps = (t_hi - t_lo) * 1e12
let rx_half_period_error_code0_ps = abs(t_clkb - t_clk - 625e-12) * 1e12
let from_input = t_smp - t_in
set from_input_0 = "$&from_input"
let clk_from_input = t_clk - t_in
set clk_from_input_0 = "$&clk_from_input"
let delay_min_from_input_ps = from_input * 1e12
print delay_min_ps delay_min_from_input_ps mux_ps fine_ps outbuf_ps outbuf_edge_ps rx_half_period_error_code0_ps

* step to coarse code 1
echo "line: code 1, fine 0, 800 MHz"
alterparam code=1
reset
tran 4p 8.95n
let half = v(vdd)[0] / 2
let in_diff = v(in_p) - v(in_n)
meas tran t_in when in_diff=0 rise=6 td=0.1n
meas tran t_clk when v(tap0)=$&half rise=1 td=$&t_in
meas tran t_sel when v(tap1)=$&half rise=1 td=$&t_clk
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_sel
meas tran t_clkb when v(clkb)=$&half rise=1 td=$&t_clk
meas tran t_30 when v(tap30)=$&half rise=2
meas tran t_31 when v(tap31)=$&half rise=2
* Take the first step at clk_smp from the receiver input, so that any move of
* clk between the codes shows in the step and in rx_clk_move_ps.
let step_first = (t_smp - t_in - $from_input_0) * 1e12
let rx_clk_move_ps = abs(t_clk - t_in - $clk_from_input_0) * 1e12
let step_last = (t_31 - t_30) * 1e12
let rx_half_period_error_ps = abs(t_clkb - t_clk - 625e-12) * 1e12
let rx_delay_ps = (t_clk - t_in) * 1e12
let path = t_smp - t_clk
set path_fine_0 = "$&path"
set step_first = "$&step_first"
set step_last = "$&step_last"
let from = 0.2e-9 + 5 * 1.25e-9
let to = 0.2e-9 + 6 * 1.25e-9
meas tran i_rx avg i(Vrx) from=$&from to=$&to
meas tran i_coarse avg i(Vcoarse) from=$&from to=$&to
meas tran i_mux avg i(Vmux) from=$&from to=$&to
meas tran i_outbuf avg i(Voutbuf) from=$&from to=$&to
let rx_power_mw = -i_rx * v(vdd)[0] * 1e3
let coarse_power_mw = -i_coarse * v(vdd)[0] * 1e3
let mux_fine_power_mw = -i_mux * v(vdd)[0] * 1e3
let outbuf_power_mw = -i_outbuf * v(vdd)[0] * 1e3
print rx_half_period_error_ps rx_clk_move_ps rx_delay_ps step_first step_last
print rx_power_mw coarse_power_mw mux_fine_power_mw outbuf_power_mw

* switch in every fine load
echo "line: code 1, fine 15, 800 MHz"
alterparam fine=15
reset
tran 4p 8.95n
let half = v(vdd)[0] / 2
let in_diff = v(in_p) - v(in_n)
meas tran t_in when in_diff=0 rise=6 td=0.1n
meas tran t_clk when v(tap0)=$&half rise=1 td=$&t_in
meas tran t_sel when v(tap1)=$&half rise=1 td=$&t_clk
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_sel
let range = (t_smp - t_clk - $path_fine_0) * 1e12
set range_code1 = "$&range"

* the fine loads at coarse code 0, where mux0 drives the fine stage
echo "line: code 0, fine 15, 800 MHz"
alterparam code=0
reset
tran 4p 8.95n
let half = v(vdd)[0] / 2
let in_diff = v(in_p) - v(in_n)
meas tran t_in when in_diff=0 rise=6 td=0.1n
meas tran t_clk when v(tap0)=$&half rise=1 td=$&t_in
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_clk
let range = (t_smp - t_clk) * 1e12 - $delay_min
set range_code0 = "$&range"

* run the maximum code at 500 MHz on the first edge
echo "line: code 31, fine 15, 500 MHz"
alterparam code=31
alterparam period=2n
reset
tran 4p 5n
let half = v(vdd)[0] / 2
meas tran t_clk when v(tap0)=$&half rise=1
meas tran t_sel when v(tap31)=$&half rise=1
meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_sel
let delay_max_ps = (t_smp - t_clk) * 1e12
let coarse_span_ps = (t_sel - t_clk) * 1e12
print delay_max_ps coarse_span_ps

* collect the coarse steps from taps 1 to 30, which this run leaves unselected
let step_max = $step_first
let step_min = $step_first
if $step_last > step_max
  let step_max = $step_last
end
if $step_last < step_min
  let step_min = $step_last
end
let k = 1
while k < 30
  let next = k + 1
  meas tran t_a when v(tap$&k)=$&half rise=1
  meas tran t_b when v(tap$&next)=$&half rise=1
  let step = (t_b - t_a) * 1e12
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end
let coarse_step_max_ps = step_max
let coarse_step_min_ps = step_min
print coarse_step_max_ps coarse_step_min_ps
set step_max = "$&step_max"
source $ROOT/benches/line_fine.ctl
* sweep the codes at clk_smp when the deck asks for it
if sweep = 1
  set pass = 0
  while $pass < 4

    * pick the pass: fine codes at coarse 0 and 1, then coarse codes at fine 8 and 15
    if $pass = 0
      set per = 1.25e-9
      set fine_code = -1
      set mhz = 800
    end
    if $pass = 1
      set per = 1.25e-9
      set fine_code = 8
      set mhz = 800
    end
    if $pass = 2
      set per = 2e-9
      set fine_code = 8
      set mhz = 500
    end
    if $pass = 3
      set per = 1.25e-9
      set fine_code = 15
      set mhz = 800
    end
    if $fine_code < 0
      echo "line: sweep fine 0 to 15 at coarse 0 and 1, $mhz MHz"
    else
      echo "line: sweep coarse 0 to 31 at fine $fine_code, $mhz MHz"
    end
    alterparam period=$per
    reset

    * step the select sources, two periods a code
    let per = $per
    let slot = 2 * per
    let t0 = 0.2e-9 + 2.35 * per
    let vs = vsupply
    let k = 0
    while k < 32
      let v1 = 0
      let v2 = 0
      let td = 0
      let pw = 1
      if $fine_code < 0
        if k = 0
          let v1 = vs
          let td = t0 + 16 * slot
        end
        if k = 1
          let v2 = vs
          let td = t0 + 16 * slot
        end
      else
        if k = 0
          let v1 = vs
          let td = t0 + slot
        else
          let v2 = vs
          let td = t0 + k * slot
          if k < 31
            let pw = slot - 100e-12
          end
        end
      end
      alter vsel$&k pulse = [ $&v1 $&v2 $&td 100e-12 100e-12 $&pw 2 ]
      let k = k + 1
    end

    * step the fine sources, or hold them at the pass's code
    let i = 0
    while i < 15
      let v1 = 0
      let v2 = 0
      let td = 0
      let pw = 1
      let rep = 2
      if $fine_code < 0
        let v2 = vs
        let td = t0 + (i + 1) * slot
        let pw = (15 - i) * slot - 100e-12
        let rep = 16 * slot
      else
        if $fine_code > i
          let v1 = vs
          let v2 = vs
        end
      end
      alter vftq$&i pulse = [ $&v1 $&v2 $&td 100e-12 100e-12 $&pw $&rep ]
      let i = i + 1
    end

    let tmax = per / 200
    let tstop = t0 + 65 * per
    tran $&tmax $&tstop 0 $&tmax

    * measure the pass, and print the figures after the last one
    source $ROOT/benches/line_sweep.ctl

    let next = $pass + 1
    set pass = "$&next"
  end
end
.endc

.end
