* Cosal clock receiver
.subckt cosal_rx in_p in_n clk clkb mux0 vdd vss

* input coupling
* The inputs are AC coupled and biased from the amplifier's own output common
* mode, because no DC-coupled complementary pair carries current from 0.6 to
* 1.2 V of input common mode at ss, 1.71 V and -40 C. The coupling makes the
* amplifier's bias, and its current, independent of the input common mode.
XCinp in_p gate_p sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 290 fF, about six times the pairs' gates, so the gates keep 85% of the swing
XCinn in_n gate_n sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XRbp gate_p bias vss sky130_fd_pr__res_high_po W=0.35 L=6 $ 6.3 kohm, 2 ns with the coupling: settles a stop within 20 ns, passes 500 MHz
XRbn gate_n bias vss sky130_fd_pr__res_high_po W=0.35 L=6

* self-biased complementary amplifier
* Both tails take their gates from bias, the midpoint of the two load
* resistors, so the output common mode sets the current and the current does
* not follow the input.
XMPT tail_p bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold and wide, so the stack keeps its current at ss and -40 C
XMPA amp_a gate_p tail_p vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the low-threshold device's shortest length; regular PMOS leaves the stack 12 times weaker at ss and -40 C
XMPB amp_b gate_n tail_p vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA amp_a gate_p tail_n vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ twice the minimum length; small, since the second coupling blocks its offset
XMNB amp_b gate_n tail_n vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNT tail_n bias vss vss sky130_fd_pr__nfet_01v8 W=11 L=0.3 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 250 uA at tt, 110 uA at ss and -40 C
XRla amp_a bias sky130_fd_pr__res_generic_po W=1 L=80 $ 3.8 kohm, a gain near 3, low enough to stay linear through the crossing
XRlb amp_b bias sky130_fd_pr__res_generic_po W=1 L=80

* coupling to the converters
* The amplifier stays linear at the crossing, so its own offset is a DC shift
* at its output, which these capacitors block. Its pairs can then be small and
* fast, and only the converters' offsets separate the halves.
XC2a amp_a cin_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, two to four times the gates of the two converters on each side
XC2b amp_b cin_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR2a cin_a bias vss sky130_fd_pr__res_high_po W=1 L=3.75 $ 1.6 kohm, 0.4 ns: settles within three cycles at 800 MHz and still holds the converters switched at 500 MHz
XR2b cin_b bias vss sky130_fd_pr__res_high_po W=1 L=3.75

* half a converter, clk
* Each converter is a self-biased complementary stage whose bias side sets its
* own tails. The halves are identical with their inputs swapped.
XMCPTa ctail_pa cbias_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ wide tails keep the converter's current, and its delay, less dependent on the supply
XMCPAa cbias_a cin_b ctail_pa vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ the converter's offset over the amplified slope sets most of the skew
XMCPBa conv_a cin_a ctail_pa vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCNAa cbias_a cin_b ctail_na vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ twice the minimum length
XMCNBa conv_a cin_a ctail_na vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMCNTa ctail_na cbias_a vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* half a, buffer
* The buffer gives both halves' converters the same load whatever clk and mux0
* drive. Without it the code-dependent load on mux0 moved the rise of clk by up
* to 1.7 ps between coarse codes 0 and 1 at ss and -40 C.
XMP3a buf_a conv_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weaker than the NMOS, so clk falls later and its high time makes up what the line takes; 3 um left clk_smp's duty error at 7.4% at ss, 1.5 um kept clk high 80 ps too long for the code register's window
XMN3a buf_a conv_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed low, its falling edge starts the rise of clk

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
XML5c mux0_load mux0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ and its PMOS
XCL5 mux0 vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 $ 5 fF, half the wire on clk less the mux0 route, so the step from tap 0 to tap 1 matches the others

* half b converter, clkb
XMCPTb ctail_pb cbias_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ mirrors half a
XMCPAb cbias_b cin_a ctail_pb vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCPBb conv_b cin_b ctail_pb vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCNAb cbias_b cin_a ctail_nb vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMCNBb conv_b cin_b ctail_nb vss sky130_fd_pr__nfet_01v8 W=7.2 L=0.3 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMCNTb ctail_nb cbias_b vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* half b, buffer
XMP3b buf_b conv_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors half a
XMN3b buf_b conv_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
XMLD5c dummy_load mux0_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCLD5 mux0_dummy vss sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55

.ends cosal_rx
