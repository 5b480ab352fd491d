* Cosal clock receiver
.subckt cosal_rx in_p in_n clk clkb mux0 vdd vss

* The halves are mirror images with the inputs swapped. Match the loads on clk
* and clkb outside this cell, since any difference shows as half-period error.
* The mux's tap 0 has its own output stage (mux0), so the load on clk never
* changes with the code. Half b carries the same stage into a dummy load.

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

* half a, mux tap 0 output
XMP5a mux0 amp_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a line tap's drive, the mux sees one source strength
XMN5a mux0 amp_a vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* half a, copy of the load on clk
* mux0 carries the gates and wire that clk drives (first line stage, TDC input,
* divider input, detector balance), so tap 0 stays one stage ahead of tap 1.
XML5p mux0_load mux0 vdd vdd sky130_fd_pr__pfet_01v8 W=5.1 L=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 3 + 0.42 + 0.84 + 0.84 um of PMOS gate on clk
XML5n mux0_load mux0 vss vss sky130_fd_pr__nfet_01v8 W=2.04 L=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ 1.2 + 0.42 + 0.42 um of NMOS gate on clk
XML5b mux0_load mux0 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the detector balance device
XCL5 mux0 vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 $ 5 fF, half the wire on clk less the mux0 route, so the step from tap 0 to tap 1 matches the others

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

* half b, dummy of the mux tap 0 output
XMP5b mux0_dummy amp_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirrors XMP5a on amp_a
XMN5b mux0_dummy amp_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD5p mux0_dummy vdd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ an off mux input switch, its drain diffusion
XMD5n mux0_dummy vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD5p dummy_load mux0_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=5.1 L=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ mirrors XML5p
XMLD5n dummy_load mux0_dummy vss vss sky130_fd_pr__nfet_01v8 W=2.04 L=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
XMLD5b dummy_load mux0_dummy vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCLD5 mux0_dummy vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55

.ends cosal_rx
