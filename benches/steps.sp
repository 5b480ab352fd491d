* Cosal code step and carry testbench

.param period=1.25n run=1 base=3
* must equal OFFSET_RESET in rtl/cosal_ctrl.sv
.param offset_reset=8
.func bit(n,i) {floor(n/pwr(2,i)) - 2*floor(n/pwr(2,i+1))}
.func gray(n,i) {abs(bit(n,i) - bit(n,i+1))}
.param g0a={gray(base,0)} g0b={gray(base+1,0)}
.param g1a={gray(base,1)} g1b={gray(base+1,1)}
.param g2a={gray(base,2)} g2b={gray(base+1,2)}
.param g3a={gray(base,3)} g3b={gray(base+1,3)}
.param g4a={gray(base,4)} g4b={gray(base+1,4)}

* supply
Vdd vdd 0 {vdd}

* drive the forwarded clock, 400 mV each side at 0.9 V, 60 ps 20-80% edges
Vinp src_p 0 pulse(0.7 1.1 0.2n 100p 100p {period/2-100p} {period})
Vinn src_n 0 pulse(1.1 0.7 0.2n 100p 100p {period/2-100p} {period})
XRp src_p in_p sky130_fd_pr__res_generic_po W=2 L=2.08 $ 50 ohm
XRn src_n in_n sky130_fd_pr__res_generic_po W=2 L=2.08
XCpadp in_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF pad
XCpadn in_n 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* place the blocks as in cosal_analog, with ld brought out to the bench
Xrx in_p in_n clk clkb vdd 0 cosal_rx
Xcoarse clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 vdd 0 cosal_coarse
Xtdc clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 clkb tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd 0 cosal_tdc
Xmux clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26
+ sel27 sel28 sel29 sel30 sel31 mux_out vdd 0 cosal_mux
Xcodereg cg0 cg1 cg2 cg3 cg4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 mux_out ld tdc_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ sel26 sel27 sel28 sel29 sel30 sel31 ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9
+ ftq10 ftq11 ftq12 ftq13 ftq14 vdd 0 cosal_codereg
Xfine mux_out ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12 ftq13
+ ftq14 fine_out vdd 0 cosal_fine
Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf
Xpd clkb clk_smp early late vdd 0 cosal_pd
* the divider's own ld stays unconnected, the bench drives ld instead
Xdiv8 clk early late clk_ctl early_q late_q ld_frame vdd 0 cosal_div8

* add the wires and balance load of cosal_analog
Cwclk clk 0 12f $ wire, estimate
Cwclkb clkb 0 12f $ wire, estimate
XMbalance_p balance clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbalance_n balance clk 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwbalance clk 0 4f $ wire, estimate
Cwsmp clk_smp 0 20f $ wire, estimate
Cwref clkb 0 4f $ wire, estimate
Cwfb clk_smp 0 4f $ wire, estimate
Cwearly early 0 5f $ wire, estimate
Cwlate late 0 5f $ wire, estimate

* load clk_smp with 200 fF of samplers
XCsmp0 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF each at tt
XCsmp1 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp2 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp3 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* drive the controller outputs behind 1 kohm, 100 ps edges
* Run 1 enables the TDC once and then walks the coarse code at fine 8. Run 2
* moves to fine 14 at coarse base and then steps, carries up, carries back and
* steps down, with ld at three phases against the clock.
Vtdc_en tdc_en_src 0 pwl(0 {vdd} {0.2n+0.3*period} {vdd} {0.2n+0.3*period+100p} 0 {0.2n+3.4*period} 0
+ {0.2n+3.4*period+100p} {run==1 ? vdd : 0} {0.2n+4.4*period} {run==1 ? vdd : 0}
+ {0.2n+4.4*period+100p} 0)
XRtdc_en tdc_en_src tdc_en sky130_fd_pr__res_generic_po W=1 L=20
Vld ld_src 0 pwl(0 0 {0.2n+4.5*period} 0 {0.2n+4.5*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+5.5*period} {run==1 ? 0 : vdd} {0.2n+5.5*period+100p} 0 {0.2n+7.5*period} 0
+ {0.2n+7.5*period+100p} {run==1 ? 0 : vdd} {0.2n+8.5*period} {run==1 ? 0 : vdd}
+ {0.2n+8.5*period+100p} 0 {0.2n+10.3*period} 0 {0.2n+10.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+10.5*period} {run==1 ? vdd : 0} {0.2n+10.5*period+100p} {vdd}
+ {0.2n+11.3*period} {vdd} {0.2n+11.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+11.5*period} {run==1 ? 0 : vdd} {0.2n+11.5*period+100p} 0 {0.2n+13.3*period} 0
+ {0.2n+13.3*period+100p} {run==1 ? vdd : 0} {0.2n+13.5*period} {run==1 ? vdd : 0}
+ {0.2n+13.5*period+100p} {vdd} {0.2n+14.3*period} {vdd}
+ {0.2n+14.3*period+100p} {run==1 ? 0 : vdd} {0.2n+14.5*period} {run==1 ? 0 : vdd}
+ {0.2n+14.5*period+100p} 0 {0.2n+16.3*period} 0 {0.2n+16.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+16.5*period} {run==1 ? vdd : 0} {0.2n+16.5*period+100p} {vdd}
+ {0.2n+17.3*period} {vdd} {0.2n+17.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+17.5*period} {run==1 ? 0 : vdd} {0.2n+17.5*period+100p} 0 {0.2n+19.3*period} 0
+ {0.2n+19.3*period+100p} {run==1 ? vdd : 0} {0.2n+19.833*period} {run==1 ? vdd : 0}
+ {0.2n+19.833*period+100p} {vdd} {0.2n+20.3*period} {vdd}
+ {0.2n+20.3*period+100p} {run==1 ? 0 : vdd} {0.2n+20.833*period} {run==1 ? 0 : vdd}
+ {0.2n+20.833*period+100p} 0 {0.2n+22.3*period} 0 {0.2n+22.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+22.833*period} {run==1 ? vdd : 0} {0.2n+22.833*period+100p} {vdd}
+ {0.2n+23.3*period} {vdd} {0.2n+23.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+23.833*period} {run==1 ? 0 : vdd} {0.2n+23.833*period+100p} 0 {0.2n+25.3*period} 0
+ {0.2n+25.3*period+100p} {run==1 ? vdd : 0} {0.2n+25.833*period} {run==1 ? vdd : 0}
+ {0.2n+25.833*period+100p} {vdd} {0.2n+26.3*period} {vdd}
+ {0.2n+26.3*period+100p} {run==1 ? 0 : vdd} {0.2n+26.833*period} {run==1 ? 0 : vdd}
+ {0.2n+26.833*period+100p} 0 {0.2n+28.3*period} 0 {0.2n+28.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+28.833*period} {run==1 ? vdd : 0} {0.2n+28.833*period+100p} {vdd}
+ {0.2n+29.3*period} {vdd} {0.2n+29.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+29.833*period} {run==1 ? 0 : vdd} {0.2n+29.833*period+100p} 0 {0.2n+31.3*period} 0
+ {0.2n+31.3*period+100p} {run==1 ? vdd : 0} {0.2n+32.167*period} {run==1 ? vdd : 0}
+ {0.2n+32.167*period+100p} {vdd} {0.2n+32.3*period} {vdd}
+ {0.2n+32.3*period+100p} {run==1 ? 0 : vdd} {0.2n+33.167*period} {run==1 ? 0 : vdd}
+ {0.2n+33.167*period+100p} 0 {0.2n+34.3*period} 0 {0.2n+34.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+35.167*period} {run==1 ? vdd : 0} {0.2n+35.167*period+100p} {vdd}
+ {0.2n+35.3*period} {vdd} {0.2n+35.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+36.167*period} {run==1 ? 0 : vdd} {0.2n+36.167*period+100p} 0 {0.2n+37.3*period} 0
+ {0.2n+37.3*period+100p} {run==1 ? vdd : 0} {0.2n+38.167*period} {run==1 ? vdd : 0}
+ {0.2n+38.167*period+100p} {vdd} {0.2n+38.3*period} {vdd}
+ {0.2n+38.3*period+100p} {run==1 ? 0 : vdd} {0.2n+39.167*period} {run==1 ? 0 : vdd}
+ {0.2n+39.167*period+100p} 0 {0.2n+40.3*period} 0 {0.2n+40.3*period+100p} {run==1 ? vdd : 0}
+ {0.2n+41.167*period} {run==1 ? vdd : 0} {0.2n+41.167*period+100p} {vdd}
+ {0.2n+41.3*period} {vdd} {0.2n+41.3*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+42.167*period} {run==1 ? 0 : vdd} {0.2n+42.167*period+100p} 0)
XRld ld_src ld sky130_fd_pr__res_generic_po W=1 L=20
Vcg0 cg0_src 0 pwl(0 {run==1 ? 0 : g0a*vdd} {0.2n+9.3*period} {run==1 ? 0 : g0a*vdd}
+ {0.2n+9.3*period+100p} {run==1 ? vdd : g0a*vdd} {0.2n+10.1*period} {run==1 ? vdd : g0a*vdd}
+ {0.2n+10.1*period+100p} {run==1 ? vdd : g0b*vdd}
+ {0.2n+13.1*period} {run==1 ? vdd : g0b*vdd}
+ {0.2n+13.1*period+100p} {run==1 ? vdd : g0a*vdd}
+ {0.2n+15.3*period} {run==1 ? vdd : g0a*vdd} {0.2n+15.3*period+100p} {run==1 ? 0 : g0a*vdd}
+ {0.2n+21.3*period} {run==1 ? 0 : g0a*vdd} {0.2n+21.3*period+100p} {run==1 ? vdd : g0a*vdd}
+ {0.2n+22.433*period} {run==1 ? vdd : g0a*vdd}
+ {0.2n+22.433*period+100p} {run==1 ? vdd : g0b*vdd}
+ {0.2n+25.433*period} {run==1 ? vdd : g0b*vdd}
+ {0.2n+25.433*period+100p} {run==1 ? vdd : g0a*vdd}
+ {0.2n+27.3*period} {run==1 ? vdd : g0a*vdd} {0.2n+27.3*period+100p} {run==1 ? 0 : g0a*vdd}
+ {0.2n+33.3*period} {run==1 ? 0 : g0a*vdd} {0.2n+33.3*period+100p} {run==1 ? vdd : g0a*vdd}
+ {0.2n+34.767*period} {run==1 ? vdd : g0a*vdd}
+ {0.2n+34.767*period+100p} {run==1 ? vdd : g0b*vdd}
+ {0.2n+37.767*period} {run==1 ? vdd : g0b*vdd}
+ {0.2n+37.767*period+100p} {run==1 ? vdd : g0a*vdd}
+ {0.2n+39.3*period} {run==1 ? vdd : g0a*vdd} {0.2n+39.3*period+100p} {run==1 ? 0 : g0a*vdd})
XRcg0 cg0_src cg0 sky130_fd_pr__res_generic_po W=1 L=20
Vcg1 cg1_src 0 pwl(0 {run==1 ? 0 : g1a*vdd} {0.2n+10.1*period} {run==1 ? 0 : g1a*vdd}
+ {0.2n+10.1*period+100p} {run==1 ? 0 : g1b*vdd} {0.2n+12.3*period} {run==1 ? 0 : g1b*vdd}
+ {0.2n+12.3*period+100p} {run==1 ? vdd : g1b*vdd}
+ {0.2n+13.1*period} {run==1 ? vdd : g1b*vdd}
+ {0.2n+13.1*period+100p} {run==1 ? vdd : g1a*vdd}
+ {0.2n+22.433*period} {run==1 ? vdd : g1a*vdd}
+ {0.2n+22.433*period+100p} {run==1 ? vdd : g1b*vdd}
+ {0.2n+24.3*period} {run==1 ? vdd : g1b*vdd} {0.2n+24.3*period+100p} {run==1 ? 0 : g1b*vdd}
+ {0.2n+25.433*period} {run==1 ? 0 : g1b*vdd}
+ {0.2n+25.433*period+100p} {run==1 ? 0 : g1a*vdd}
+ {0.2n+34.767*period} {run==1 ? 0 : g1a*vdd}
+ {0.2n+34.767*period+100p} {run==1 ? 0 : g1b*vdd} {0.2n+36.3*period} {run==1 ? 0 : g1b*vdd}
+ {0.2n+36.3*period+100p} {run==1 ? vdd : g1b*vdd}
+ {0.2n+37.767*period} {run==1 ? vdd : g1b*vdd}
+ {0.2n+37.767*period+100p} {run==1 ? vdd : g1a*vdd})
XRcg1 cg1_src cg1 sky130_fd_pr__res_generic_po W=1 L=20
Vcg2 cg2_src 0 pwl(0 {run==1 ? 0 : g2a*vdd} {0.2n+10.1*period} {run==1 ? 0 : g2a*vdd}
+ {0.2n+10.1*period+100p} {run==1 ? 0 : g2b*vdd} {0.2n+13.1*period} {run==1 ? 0 : g2b*vdd}
+ {0.2n+13.1*period+100p} {run==1 ? 0 : g2a*vdd} {0.2n+18.3*period} {run==1 ? 0 : g2a*vdd}
+ {0.2n+18.3*period+100p} {run==1 ? vdd : g2a*vdd}
+ {0.2n+22.433*period} {run==1 ? vdd : g2a*vdd}
+ {0.2n+22.433*period+100p} {run==1 ? vdd : g2b*vdd}
+ {0.2n+25.433*period} {run==1 ? vdd : g2b*vdd}
+ {0.2n+25.433*period+100p} {run==1 ? vdd : g2a*vdd}
+ {0.2n+34.767*period} {run==1 ? vdd : g2a*vdd}
+ {0.2n+34.767*period+100p} {run==1 ? vdd : g2b*vdd}
+ {0.2n+37.767*period} {run==1 ? vdd : g2b*vdd}
+ {0.2n+37.767*period+100p} {run==1 ? vdd : g2a*vdd})
XRcg2 cg2_src cg2 sky130_fd_pr__res_generic_po W=1 L=20
Vcg3 cg3_src 0 pwl(0 {run==1 ? 0 : g3a*vdd} {0.2n+10.1*period} {run==1 ? 0 : g3a*vdd}
+ {0.2n+10.1*period+100p} {run==1 ? 0 : g3b*vdd} {0.2n+13.1*period} {run==1 ? 0 : g3b*vdd}
+ {0.2n+13.1*period+100p} {run==1 ? 0 : g3a*vdd} {0.2n+22.433*period} {run==1 ? 0 : g3a*vdd}
+ {0.2n+22.433*period+100p} {run==1 ? 0 : g3b*vdd}
+ {0.2n+25.433*period} {run==1 ? 0 : g3b*vdd}
+ {0.2n+25.433*period+100p} {run==1 ? 0 : g3a*vdd} {0.2n+30.3*period} {run==1 ? 0 : g3a*vdd}
+ {0.2n+30.3*period+100p} {run==1 ? vdd : g3a*vdd}
+ {0.2n+34.767*period} {run==1 ? vdd : g3a*vdd}
+ {0.2n+34.767*period+100p} {run==1 ? vdd : g3b*vdd}
+ {0.2n+37.767*period} {run==1 ? vdd : g3b*vdd}
+ {0.2n+37.767*period+100p} {run==1 ? vdd : g3a*vdd})
XRcg3 cg3_src cg3 sky130_fd_pr__res_generic_po W=1 L=20
Vcg4 cg4_src 0 pwl(0 {run==1 ? 0 : g4a*vdd} {0.2n+10.1*period} {run==1 ? 0 : g4a*vdd}
+ {0.2n+10.1*period+100p} {run==1 ? 0 : g4b*vdd} {0.2n+13.1*period} {run==1 ? 0 : g4b*vdd}
+ {0.2n+13.1*period+100p} {run==1 ? 0 : g4a*vdd} {0.2n+22.433*period} {run==1 ? 0 : g4a*vdd}
+ {0.2n+22.433*period+100p} {run==1 ? 0 : g4b*vdd}
+ {0.2n+25.433*period} {run==1 ? 0 : g4b*vdd}
+ {0.2n+25.433*period+100p} {run==1 ? 0 : g4a*vdd}
+ {0.2n+34.767*period} {run==1 ? 0 : g4a*vdd}
+ {0.2n+34.767*period+100p} {run==1 ? 0 : g4b*vdd}
+ {0.2n+37.767*period} {run==1 ? 0 : g4b*vdd}
+ {0.2n+37.767*period+100p} {run==1 ? 0 : g4a*vdd})
XRcg4 cg4_src cg4 sky130_fd_pr__res_generic_po W=1 L=20
Vft0 ft0_src 0 pwl(0 {vdd})
XRft0 ft0_src ft0 sky130_fd_pr__res_generic_po W=1 L=20
Vft1 ft1_src 0 pwl(0 {vdd})
XRft1 ft1_src ft1 sky130_fd_pr__res_generic_po W=1 L=20
Vft2 ft2_src 0 pwl(0 {vdd})
XRft2 ft2_src ft2 sky130_fd_pr__res_generic_po W=1 L=20
Vft3 ft3_src 0 pwl(0 {vdd})
XRft3 ft3_src ft3 sky130_fd_pr__res_generic_po W=1 L=20
Vft4 ft4_src 0 pwl(0 {vdd})
XRft4 ft4_src ft4 sky130_fd_pr__res_generic_po W=1 L=20
Vft5 ft5_src 0 pwl(0 {vdd})
XRft5 ft5_src ft5 sky130_fd_pr__res_generic_po W=1 L=20
Vft6 ft6_src 0 pwl(0 {vdd})
XRft6 ft6_src ft6 sky130_fd_pr__res_generic_po W=1 L=20
Vft7 ft7_src 0 pwl(0 {vdd})
XRft7 ft7_src ft7 sky130_fd_pr__res_generic_po W=1 L=20
Vft8 ft8_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft8 ft8_src ft8 sky130_fd_pr__res_generic_po W=1 L=20
Vft9 ft9_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft9 ft9_src ft9 sky130_fd_pr__res_generic_po W=1 L=20
Vft10 ft10_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft10 ft10_src ft10 sky130_fd_pr__res_generic_po W=1 L=20
Vft11 ft11_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft11 ft11_src ft11 sky130_fd_pr__res_generic_po W=1 L=20
Vft12 ft12_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft12 ft12_src ft12 sky130_fd_pr__res_generic_po W=1 L=20
Vft13 ft13_src 0 pwl(0 0 {0.2n+4.1*period} 0 {0.2n+4.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd})
XRft13 ft13_src ft13 sky130_fd_pr__res_generic_po W=1 L=20
Vft14 ft14_src 0 pwl(0 0 {0.2n+7.1*period} 0 {0.2n+7.1*period+100p} {run==1 ? 0 : vdd}
+ {0.2n+10.1*period} {run==1 ? 0 : vdd} {0.2n+10.1*period+100p} 0 {0.2n+13.1*period} 0
+ {0.2n+13.1*period+100p} {run==1 ? 0 : vdd} {0.2n+16.1*period} {run==1 ? 0 : vdd}
+ {0.2n+16.1*period+100p} 0 {0.2n+19.433*period} 0
+ {0.2n+19.433*period+100p} {run==1 ? 0 : vdd} {0.2n+22.433*period} {run==1 ? 0 : vdd}
+ {0.2n+22.433*period+100p} 0 {0.2n+25.433*period} 0
+ {0.2n+25.433*period+100p} {run==1 ? 0 : vdd} {0.2n+28.433*period} {run==1 ? 0 : vdd}
+ {0.2n+28.433*period+100p} 0 {0.2n+31.767*period} 0
+ {0.2n+31.767*period+100p} {run==1 ? 0 : vdd} {0.2n+34.767*period} {run==1 ? 0 : vdd}
+ {0.2n+34.767*period+100p} 0 {0.2n+37.767*period} 0
+ {0.2n+37.767*period+100p} {run==1 ? 0 : vdd} {0.2n+40.767*period} {run==1 ? 0 : vdd}
+ {0.2n+40.767*period+100p} 0)
XRft14 ft14_src ft14 sky130_fd_pr__res_generic_po W=1 L=20
.csparam offset_reset={offset_reset}

.control
let per = 1.25e-9

* sample the taps once, then walk the coarse code at fine 8
echo "steps: run 1, TDC sample and coarse scan at 800 MHz"
let tstop = 0.2e-9 + (6 + 3 * 12 + 1) * per + 0.3e-9
tran 2p $&tstop
let half = v(vdd)[0] / 2

* read the TDC word and take its first 1-to-0 transition
let tq = 0.2e-9 + 6 * per
let tdc_k = 32
let above = 0
let i = 31
while i >= 0
  meas tran qv find v(q$&i) at=$&tq
  let bit = qv gt half
  if bit = 1
    if above = 0
      if i < 31
        let tdc_k = i + 1
      end
    end
  end
  let above = bit
  let i = i - 1
end
echo "steps: TDC reads k = $&tdc_k"

* find the code whose loop delay is closest to half a period
let c_lock = 0
let best = 1
let c = 0
while c < 12
  let n = 6 + 3 * (c + 1)
  let tdx = 0.2e-9 + (n - 0.3) * per
  meas tran tc when v(clk)=$&half rise=1 td=$&tdx
  meas tran ts when v(clk_smp)=$&half rise=1 td=$&tc
  let delay_ps = (ts - tc) * 1e12
  echo "steps: coarse $&c fine 8 delay $&delay_ps ps"
  let miss = abs(ts - tc - per / 2)
  if miss < best
    let best = miss
    let c_lock = c
  end
  let c = c + 1
end
let lock_error_ps = best * 1e12
let offset_taps = tdc_k - c_lock
let offset_error_taps = abs(offset_taps - offset_reset)
print tdc_k c_lock lock_error_ps offset_taps offset_error_taps

* apply steps and carries around the lock code at three ld phases
let base = c_lock
if base > 30
  let base = 30
end
echo "steps: run 2, steps and carries at coarse $&base, 800 MHz"
alterparam run=2
alterparam base=$&base
reset
let tstop = 0.2e-9 + (4 + 3 * (4 * 3 + 1) + 1) * per + 0.3e-9
tran 2p $&tstop
let half = v(vdd)[0] / 2

* mark the rising crossings at clk_smp for counting
let high = v(clk_smp) gt half
let points = length(high)
let rising = high[1,points-1] * (1 - high[0,points-2])
let at = time[1,points-1]

let step_extra_edges = 0
let step_min_pulse_ratio = 1
let step_move_max_lsb = 0
let fine_move_max_lsb = 0
let carry_move_max_lsb = 0
let fine_lsb_ps = 0
let e = 0
while e <= 4 * 3
  let kind = e - 1 - 4 * floor((e - 1) / 4)
  let phase = floor((e - 1) / 4)
  let n0 = 4 + 3 * e

  * take the steady delay before the change
  let tdx = 0.2e-9 + (n0 - 0.3) * per
  meas tran tc0 when v(clk)=$&half rise=1 td=$&tdx
  meas tran ts0 when v(clk_smp)=$&half rise=1 td=$&tc0
  let dref = ts0 - tc0
  if e = 0
    let d8 = dref
  end
  if e = 1
    let fine_lsb_ps = (dref - d8) / 6 * 1e12
  end

  * follow the next four edges
  let lo = tc0 + dref + per / 2
  let first = lo
  let move = 0
  let j = 1
  while j <= 3
    let tdx = 0.2e-9 + (n0 + j - 0.3) * per
    meas tran tcn when v(clk)=$&half rise=1 td=$&tdx
    let hi = tcn + dref + per / 2
    let count = mean(rising * (at gt lo) * (at le hi)) * length(rising)
    if count >= 1
      meas tran tsn when v(clk_smp)=$&half rise=1 td=$&lo
      let shift = abs(tsn - tcn - dref)
      if shift > move
        let move = shift
      end
    end
    let lo = hi
    let j = j + 1
  end
  let count = mean(rising * (at gt first) * (at le hi)) * length(rising)
  let extra = abs(count - 3)

  * walk every pulse from the fall before the change
  let tdx = tc0 + dref - 0.75 * per
  meas tran fprev when v(clk_smp)=$&half fall=1 td=$&tdx
  let shortest = per
  let count = mean(rising * (at gt fprev) * (at le hi)) * length(rising)
  while count >= 1
    meas tran tr when v(clk_smp)=$&half rise=1 td=$&fprev
    meas tran tf when v(clk_smp)=$&half fall=1 td=$&tr
    if tr - fprev < shortest
      let shortest = tr - fprev
    end
    if tf - tr < shortest
      let shortest = tf - tr
    end
    let fprev = tf
    let count = mean(rising * (at gt fprev) * (at le hi)) * length(rising)
  end
  let ratio = shortest / per
  let move_ps = move * 1e12
  echo "steps: case $&e kind $&kind phase $&phase delay $&dref extra $&extra pulse $&ratio move $&move_ps ps"

  * keep the worst of the tested cases, every event after the first
  if e > 0
    let step_extra_edges = step_extra_edges + extra
    if ratio < step_min_pulse_ratio
      let step_min_pulse_ratio = ratio
    end
    if move_ps > step_move_max_lsb
      let step_move_max_lsb = move_ps
    end
    if kind = 0 | kind = 3
      if move_ps > fine_move_max_lsb
        let fine_move_max_lsb = move_ps
      end
    else
      if move_ps > carry_move_max_lsb
        let carry_move_max_lsb = move_ps
      end
    end
  end
  let e = e + 1
end
let step_move_max_lsb = step_move_max_lsb / fine_lsb_ps
let step_fine_move_max_lsb = fine_move_max_lsb / fine_lsb_ps
let step_carry_move_max_lsb = carry_move_max_lsb / fine_lsb_ps
print fine_lsb_ps step_extra_edges step_min_pulse_ratio step_move_max_lsb
print step_fine_move_max_lsb step_carry_move_max_lsb

* sample the taps once at 500 MHz
echo "steps: run 3, TDC sample at 500 MHz"
alterparam run=1
alterparam period=2n
reset
let per = 2e-9
let tstop = 0.2e-9 + 6 * per + 0.3e-9
tran 2p $&tstop
let half = v(vdd)[0] / 2
let tq = 0.2e-9 + 6 * per
let k = 32
let above = 0
let i = 31
while i >= 0
  meas tran qv find v(q$&i) at=$&tq
  let bit = qv gt half
  if bit = 1
    if above = 0
      if i < 31
        let k = i + 1
      end
    end
  end
  let above = bit
  let i = i - 1
end
let tdc_k_500 = k
let tdc_reach_taps = 31 - k
print tdc_k_500 tdc_reach_taps
.endc

.end
