* pd bench: offset and dead zone of cosal_pd by a search over the held fb phase, with the loop's edges
.param per = 1.25n
.param start = 300p
.param ramp = 50p
.param tdf = 0
.param jump = 0
.param hold = 100p
.param cm = 0.9
.param swing = 0.4
.param half = {per/2 - ramp}
.param fb0 = {start + tdf}
.param fb1 = {start + per + tdf}
.param fb2 = {start + 2*per + tdf + jump}
.param fb3 = {start + 3*per + tdf + jump}
.param fb4 = {start + 4*per + tdf + jump}
.param fb5 = {start + 5*per + tdf + jump}
.param fb6 = {start + 6*per + tdf + jump}
.param fb7 = {start + 7*per + tdf + jump}

* supplies, the detector on its own source for power
Vdd vdd 0 {vdd}
Vpd vdd_pd 0 {vdd}

* drive the forwarded clock as the line bench does, in_p falling at start so clkb rises
Vinp clock_p 0 PULSE({cm+swing/2} {cm-swing/2} {start} 100p 100p {per/2-100p} {per})
Vinn clock_n 0 PULSE({cm-swing/2} {cm+swing/2} {start} 100p 100p {per/2-100p} {per})
* hold both inputs at cm for the operating point, so the receiver's coupling
* capacitors start charged to the input's mean, then step to the first level
Vstartp src_p clock_p PULSE({-swing/2} 0 0 1p 1p 1 2)
Vstartn src_n clock_n PULSE({swing/2} 0 0 1p 1p 1 2)
XRp src_p in_p sky130_fd_pr__res_generic_po W=2 L=2.08 $ 50 ohm
XRn src_n in_n sky130_fd_pr__res_generic_po W=2 L=2.08
XCpadp in_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF pad
XCpadn in_n 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* ref: clkb straight from the receiver
Xrx in_p in_n clk clkb mux0 vdd 0 cosal_rx

* load clkb as in cosal_analog: wire, TDC clock gate, its latch clock, its gate latch,
* and the divider's balance dummy
Cwclkb clkb 0 12f $ wire, estimate
Cwref clkb 0 4f $ wire, estimate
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
XMDivb_p divb_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDivb_n divb_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load clk as in cosal_analog: wires, first line stage, TDC tap 0, divider, detector and
* TDC balance
Cwclk clk 0 12f $ wire, estimate
Cwbalance clk 0 4f $ wire, estimate, matches Cwref
XMLine_p line_copy clk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLine_n line_copy clk 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMT_p tdc_copy clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT_n tdc_copy clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDiv_p div_copy clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDiv_n div_copy clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBal_p balance clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMBal_n balance clk 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBtdc_p balance_tdc clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBtdc_n balance_tdc clk 0 0 sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

* load mux0 with its wire and the drain of an off mux input switch, as the receiver's dummy
Cwmux0 mux0 0 6f $ wire, estimate
XMSw_p mux0 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSw_n mux0 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fb: the multiplexer output, moved by the bisection, through a kit resistor and a line stage copy
Vfb fb_src 0 PWL(0 0 {fb0} 0 {fb0+ramp} {vdd} {fb0+ramp+half} {vdd} {fb0+2*ramp+half} 0
+ {fb1} 0 {fb1+ramp} {vdd} {fb1+ramp+half} {vdd} {fb1+2*ramp+half} 0
+ {fb2} 0 {fb2+ramp} {vdd} {fb2+ramp+half} {vdd} {fb2+2*ramp+half} 0
+ {fb3} 0 {fb3+ramp} {vdd} {fb3+ramp+half} {vdd} {fb3+2*ramp+half} 0
+ {fb4} 0 {fb4+ramp} {vdd} {fb4+ramp+half} {vdd} {fb4+2*ramp+half} 0
+ {fb5} 0 {fb5+ramp} {vdd} {fb5+ramp+half} {vdd} {fb5+2*ramp+half} 0
+ {fb6} 0 {fb6+ramp} {vdd} {fb6+ramp+half} {vdd} {fb6+2*ramp+half} 0
+ {fb7} 0 {fb7+ramp} {vdd} {fb7+ramp+half} {vdd} {fb7+2*ramp+half} 0)
XRfb fb_src fb_gate sky130_fd_pr__res_generic_po W=1 L=10
XMg1p fb_mid fb_gate vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ line stage copy
XMg1n fb_mid fb_gate 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMg2p mux_out fb_mid vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tap driver copy
XMg2n mux_out fb_mid 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* load the mux output with its four output switches' drains, its wire and the code
* register's retime and sample clock inputs
XMOut_p mux_out vdd mux_out_s vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four 3 um switches
XMOut_n mux_out 0 mux_out_s 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four 2 um switches
Cwo mux_out 0 4f $ wire, estimate, as in cosal_mux
XMRc_p rclk_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMRc_n rclk_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMRs_p sample_copy mux_out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRs_n sample_copy mux_out 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine stage at code 8, the centre the loop tracks about, codes held behind 1 kohm
Vft_on ft_on_src 0 {vdd}
XRft_on ft_on_src ft_on sky130_fd_pr__res_generic_po W=1 L=20
Vft_off ft_off_src 0 0
XRft_off ft_off_src ft_off sky130_fd_pr__res_generic_po W=1 L=20
Xfine mux_out ft_on ft_on ft_on ft_on ft_on ft_on ft_on ft_on
+ ft_off ft_off ft_off ft_off ft_off ft_off ft_off fine_out vdd 0 cosal_fine
Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf

* load clk_smp with 200 fF of samplers and the route
XCsmp0 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF each at tt
XCsmp1 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp2 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCsmp3 clk_smp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cwsmp clk_smp 0 20f $ wire, estimate
Cwfb clk_smp 0 4f $ wire, estimate

Xpd clkb clk_smp early late vdd_pd 0 cosal_pd

* capture flip-flop inputs and route to the divider
XMen early_cap early 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep early_cap early vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCe early 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMln late_cap late 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp late_cap late vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCl late 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2

.options method=trap
.csparam per = {per}
.csparam start = {start}
.csparam hold = {hold}
.control
* The loop holds each code for eight reference cycles, and the detector's
* thresholds move over the first five cycles at a new phase, so every
* decision of the search is read in the sixth cycle of a held phase.
set readcycle = 6
* about twice the offset's sigma at ss; a threshold outside widens the search
set span = 6.4e-12
set spanmax = 25.6e-12
set res = 0.2e-12
let stop = start + 1.5*per + hold + 500e-12
let tstep = stop + per
set tstep = "$&tstep"
let stop = start + ($readcycle - 0.5)*per + hold + 500e-12
set tsearch = "$&stop"

* measure the path skew at tdf = 0, the input edges and the power
echo "pd: calibration run"
tran 5p $tstep
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
meas tran ref_t when v(clkb)=vh rise=2
meas tran fb_t when v(clk_smp)=vh rise=2
meas tran ref_t20 when v(clkb)=vlo rise=2
meas tran ref_t80 when v(clkb)=vhi rise=2
meas tran fb_t20 when v(clk_smp)=vlo rise=2
meas tran fb_t80 when v(clk_smp)=vhi rise=2
meas tran fb_f80 when v(clk_smp)=vhi fall=2
meas tran fb_f20 when v(clk_smp)=vlo fall=2
let cycle_end = ref_t + per
meas tran pd_current avg i(Vpd) from=$&ref_t to=$&cycle_end
let base = fb_t - ref_t
set base = "$&base"
let ref_edge_ps = (ref_t80 - ref_t20)*1e12
let fb_edge_ps = (fb_t80 - fb_t20)*1e12
let fb_fall_ps = (fb_f20 - fb_f80)*1e12
let power_uw = -pd_current*vh*2e6
echo "ref_edge_ps = $&ref_edge_ps"
echo "fb_edge_ps = $&fb_edge_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "power_uw = $&power_uw"

* search both thresholds on held phases
echo "pd: threshold search"
source $ROOT/benches/pd_search.ctl
set ok = $search_ok
let early_ps = $early_th*1e12
let late_ps = $late_th*1e12
set early_ps = "$&early_ps"
set late_ps = "$&late_ps"
echo "decisions_ok = $ok"
echo "early_ps = $early_ps"
echo "late_ps = $late_ps"

* step fb from 30 ps early to 30 ps late and time both outputs
echo "pd: phase step"
let td = -30e-12 - $base
alterparam tdf = $&td
alterparam jump = 60e-12
reset
tran 5p $tstep
let vh = 0.5*v(vdd)[0]
meas tran ref_t when v(clkb)=vh rise=3
meas tran early_t when v(early)=vh fall=last
meas tran late_t when v(late)=vh rise=last
let valid_ps = (max(early_t, late_t) - ref_t)*1e12
echo "valid_ps = $&valid_ps"

* report only when the search saw every decision and converged
if $ok eq 1
  let early_ps = $early_ps
  let late_ps = $late_ps
  let offset_ps = (early_ps + late_ps)/2
  let width = late_ps - early_ps
  let deadzone_ps = width*(width gt 0)
  let overlap_ps = -width*(width lt 0)
  let offset_plus_deadzone_ps = abs(offset_ps) + deadzone_ps
  echo "offset_ps = $&offset_ps"
  echo "deadzone_ps = $&deadzone_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "offset_plus_deadzone_ps = $&offset_plus_deadzone_ps"
else
  echo "pd: the threshold search failed, so no offset is reported"
end
.endc
.end
