* Cosal output clock buffer
.subckt cosal_outbuf in out vdd vss

XMP0 out in vdd vdd sky130_fd_pr__pfet_01v8 W=28 L=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ rise within 150 ps 20-80% into 230 fF at ss; wider than the NMOS needs, so the trip point sits high and the high time holds
XMN0 out in vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fall within 150 ps at ss (142 ps); less gate for the fine stage to recharge and a higher trip point than 9 um, for the fine range and the high time; regular threshold, the fall is not timed

.ends cosal_outbuf
