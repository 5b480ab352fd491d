* phase detector (exploration C)
.subckt cosal_pd ref fb early late vdd vss
XMi1n ref_n ref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XMi1p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1e6
XMi2n fb_n fb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XMi2p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1e6
XMd1n ref_d ref_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XMd1p ref_d ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1e6
XMd2n fb_d fb_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XMd2p fb_d fb_n vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1e6
XMb1 vss ref_n vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1e6
XXAe1a early_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAe1b early_fb early_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAe1c early_fb fb_d early_fb_s vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAe1d early_fb_s early_ref vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XXAe2a early_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAe2b early_ref early_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAe2c early_ref ref_d early_ref_s vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAe2d early_ref_s early_fb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XXAl1a late_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAl1b late_ref late_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAl1c late_ref ref_d late_ref_s vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAl1d late_ref_s late_fb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XXAl2a late_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAl2b late_fb late_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=1e6
XXAl2c late_fb fb_d late_fb_s vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAl2d late_fb_s late_ref vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XXAed vss early_ref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
XXAld vss late_fb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
XMw1 window ref_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
XMw2 window fb_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
XMw3 window_s ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XMw4 window fb_n window_s vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XQe1 early_a early_fb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XQe2 early_a window early_b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQe3 early_b early_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQe4 early_q early_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XQe5 early_q window early_c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQe6 early_c early_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQe7n early early_q vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQe7p early early_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
XQl1 late_a late_ref vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XQl2 late_a window late_b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQl3 late_b late_ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQl4 late_q late_a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1e6
XQl5 late_q window late_c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQl6 late_c late_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQl7n late late_q vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
XQl7p late late_q vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
.ends
