* Cosal clock receiver
.subckt cosal_rx in_p in_n clk clkb vdd vss

* The halves are mirror images with the inputs swapped. Match the loads on clk
* and clkb outside this cell, since any difference shows as half-period error.

* half a, complementary self-biased input pair
XMP1a bias_a in_n sp_a vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS, balances the pairs at 0.9 V
XMN1a bias_a in_n sn_a vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 110 uA a half at tt
XMP2a amp_a in_p sp_a vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2a amp_a in_p sn_a vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPTa sp_a bias_a vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tails follow the bias node
XMNTa sn_a bias_a vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half a, output inverter
XMP4a clk amp_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same drive as a line tap, so every mux input sees one source strength
XMN4a clk amp_a vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* half b, complementary self-biased input pair
XMP1b bias_b in_p sp_b vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS, balances the pairs at 0.9 V
XMN1b bias_b in_p sn_b vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 110 uA a half at tt
XMP2b amp_b in_n sp_b vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2b amp_b in_n sn_b vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPTb sp_b bias_b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tails follow the bias node
XMNTb sn_b bias_b vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half b, output inverter
XMP4b clkb amp_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same drive as a line tap, so every mux input sees one source strength
XMN4b clkb amp_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends cosal_rx
