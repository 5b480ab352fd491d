* Cosal output clock buffer
.subckt cosal_outbuf in out vdd vss

XMP0 out in vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising edge 112 ps 20-80% into 230 fF at ss
XMN0 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ weak, the late fall gives back the high time lost ahead of it

.ends cosal_outbuf
