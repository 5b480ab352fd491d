* Cosal phase detector
.subckt cosal_pd ref fb early late vdd vss
XMi1n ref_n ref vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n fb_n fb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1n ref_d ref_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1p ref_d ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd2n fb_d fb_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd2p fb_d fb_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1 vss ref_n vss vss sky130_fd_pr__nfet_01v8 W=0.67 L=0.7 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XXAa1a a_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XXAa1b a_fb a_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XXAa1c a_fb fb_d a_fb_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAa1d a_fb_s a_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAa2a a_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XXAa2b a_ref a_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XXAa2c a_ref ref_d a_ref_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAa2d a_ref_s a_fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAb1a b_fb fb_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XXAb1b b_fb b_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XXAb1c b_fb fb_d b_fb_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAb1d b_fb_s b_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAb2a b_ref ref_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XXAb2b b_ref b_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XXAb2c b_ref ref_d b_ref_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXAb2d b_ref_s b_fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw1 window ref_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw2 window fb_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw3 window_s ref_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw4 window fb_n window_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQe1 early_s a_fb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQe2 early_x b_fb early_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQe3 early_x window early_t vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe4 early_t a_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe5 early_t b_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe6 early_q early_x vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQe7 early_q window early_u vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe8 early_u early_x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe9n early early_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQe9p early early_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQl1 late_s a_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
