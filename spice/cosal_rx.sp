* Cosal clock receiver
.subckt cosal_rx in_p in_n clk clkb mux0 vdd vss

* Each half is an NMOS and a PMOS pseudo-differential pair, sources on the
* rails, each with a mirror load, summed on one node. No device stacks more
* than two deep, so the NMOS pair carries the input above about 0.9 V, the PMOS
* pair below, and both together in between, down to 1.71 V at ss and -40 C.
* The halves are mirror images with the inputs swapped. Match the loads on clk
* and clkb outside this cell, since any difference shows as half-period error.
* The pairs and mirrors are four times the width they need for speed. Their
* threshold mismatch sets the skew between the halves, and the wider devices
* both lower it and slew the amplifier node faster, so the same current error
* costs less time.

* half a, NMOS pair into a PMOS mirror
XMNAa dn_a in_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the output side, to save reference current, 4 um for matching
XMNBa amp_a in_n vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the edge alone above 1.1 V common mode
XMPDa dn_a dn_a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, keeps XMNAa out of triode at ss and -40 C
XMPMa amp_a dn_a vdd vdd sky130_fd_pr__pfet_01v8 W=20.8 L=0.15 ad=6.032 as=6.032 pd=42.18 ps=42.18 $ 1.3 times the pair current, speeds the mirror edge at 1.2 V common mode

* half a, PMOS pair into an NMOS mirror
XMPCa dp_a in_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the output side, to save reference current
XMPEa amp_a in_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the edge alone at 0.6 V common mode, 1.1 V of gate drive at 1.71 V
XMNDa dp_a dp_a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the output side, like the pair
XMNMa amp_a dp_a vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit mirror, the PMOS pair needs no speed-up

* half a, buffer
* The buffer gives both halves' amplifiers the same load whatever clk and mux0
* drive. Without it the slow mirror edge at the ends of the common-mode range
* took up to 6 ps of half-period error from the load difference.
XMP3a buf_a amp_a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out 2.5 into the output stages
XMN3a buf_a amp_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed low, its falling edge starts the rise of clk

* half a, output stages
XMP4a clk buf_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same drive as a line tap, so every mux input sees one source strength
XMN4a clk buf_a vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP5a mux0 buf_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a line tap's drive, the mux sees one source strength
XMN5a mux0 buf_a vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* half a, copy of the load on clk
* mux0 carries the gates and wire that clk drives (first line stage, TDC input,
* divider input, detector balance), so tap 0 stays one stage ahead of tap 1.
* It leaves out the TDC balance on clk, whose 3 fF on mux0 put the loop delay
* at minimum code over its limit at ss and -40 C.
XML5p mux0_load mux0 vdd vdd sky130_fd_pr__pfet_01v8 W=4.26 L=0.15 ad=1.2354 as=1.2354 pd=9.1 ps=9.1 $ 3 + 0.42 + 0.84 um of PMOS gate on clk
XML5n mux0_load mux0 vss vss sky130_fd_pr__nfet_01v8 W=2.04 L=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ 1.2 + 0.42 + 0.42 um of NMOS gate on clk
XML5b mux0_load mux0 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the detector balance device's NMOS
XML5c mux0_load mux0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and its PMOS
XCL5 mux0 vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 $ 5 fF, half the wire on clk less the mux0 route, so the step from tap 0 to tap 1 matches the others

* half b, NMOS pair into a PMOS mirror
XMNAb dn_b in_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors half a
XMNBb amp_b in_p vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPDb dn_b dn_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPMb amp_b dn_b vdd vdd sky130_fd_pr__pfet_01v8 W=20.8 L=0.15 ad=6.032 as=6.032 pd=42.18 ps=42.18

* half b, PMOS pair into an NMOS mirror
XMPCb dp_b in_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors half a
XMPEb amp_b in_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNDb dp_b dp_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNMb amp_b dp_b vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half b, buffer
XMP3b buf_b amp_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirrors half a
XMN3b buf_b amp_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* half b, output stage
XMP4b clkb buf_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirrors XMP4a
XMN4b clkb buf_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* half b, dummy of the mux tap 0 output
XMP5b mux0_dummy buf_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirrors XMP5a
XMN5b mux0_dummy buf_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD5p mux0_dummy vdd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ an off mux input switch, its drain diffusion
XMD5n mux0_dummy vss vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD5p dummy_load mux0_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=4.26 L=0.15 ad=1.2354 as=1.2354 pd=9.1 ps=9.1 $ mirrors XML5p
XMLD5n dummy_load mux0_dummy vss vss sky130_fd_pr__nfet_01v8 W=2.04 L=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
XMLD5b dummy_load mux0_dummy vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLD5c dummy_load mux0_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLD5 mux0_dummy vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55

.ends cosal_rx
