* pd bench: offset and dead zone of cosal_pd by bisection over the fb phase
.param per = 1.25n
.param start = 200p
.param ramp = 50p
.param tdf = 0
.param jump = 0
.param hold = 100p
.param half = {per/2 - ramp}
.param fb0 = {start + tdf}
.param fb1 = {start + per + tdf}
.param fb2 = {start + 2*per + tdf + jump}
.param fb3 = {start + 3*per + tdf + jump}

* supplies, the detector on its own source for power
Vdd vdd 0 {vdd}
Vpd vdd_pd 0 {vdd}

* ref: receiver-like source impedance and inverter pair into clkb wiring
Vref ref_src 0 PULSE(0 {vdd} {start} {ramp} {ramp} {half} {per})
XRref ref_src ref_in sky130_fd_pr__res_generic_po W=1 L=10
XMr1n ref_mid ref_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1p ref_mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2p ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCref ref 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5

* fb: output-stage copy driving the 200 fF sampler load
Vfb fb_src 0 PWL(0 0 {fb0} 0 {fb0+ramp} {vdd} {fb0+ramp+half} {vdd} {fb0+2*ramp+half} 0
+ {fb1} 0 {fb1+ramp} {vdd} {fb1+ramp+half} {vdd} {fb1+2*ramp+half} 0
+ {fb2} 0 {fb2+ramp} {vdd} {fb2+ramp+half} {vdd} {fb2+2*ramp+half} 0
+ {fb3} 0 {fb3+ramp} {vdd} {fb3+ramp+half} {vdd} {fb3+2*ramp+half} 0)
XRfb fb_src fb_in sky130_fd_pr__res_generic_po W=1 L=10
XMf1n fb_mid fb_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf1p fb_mid fb_in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf2n fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMf2p fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCfb fb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

Xpd ref fb early late vdd_pd 0 cosal_pd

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
set span = 50e-12
let stop = start + 1.5*per + hold + 500e-12
set tstop = "$&stop"
let stop = stop + per
set tstep = "$&stop"

* measure the driver skew at tdf = 0, the input edges and the power
echo "pd: calibration run"
tran 5p $tstep
let vh = 0.5*v(vdd)[0]
meas tran ref_t when v(ref)=vh rise=2
meas tran fb_t when v(fb)=vh rise=2
meas tran ref_t20 when v(ref)=0.2*v(vdd)[0] rise=2
meas tran ref_t80 when v(ref)=0.8*v(vdd)[0] rise=2
meas tran fb_t20 when v(fb)=0.2*v(vdd)[0] rise=2
meas tran fb_t80 when v(fb)=0.8*v(vdd)[0] rise=2
let cycle_end = ref_t + per
meas tran pd_current avg i(Vpd) from=$&ref_t to=$&cycle_end
let base = fb_t - ref_t
set base = "$&base"
let ref_edge_ps = (ref_t80 - ref_t20)*1e12
let fb_edge_ps = (fb_t80 - fb_t20)*1e12
let power_uw = -pd_current*vh*2e6
echo "ref_edge_ps = $&ref_edge_ps"
echo "fb_edge_ps = $&fb_edge_ps"
echo "power_uw = $&power_uw"

* check both decisions at the ends of the search range
set good = 0
foreach side -1 1
  let td = $side*$span - $base
  alterparam tdf = $&td
  reset
  tran 5p $tstop
  let vh = 0.5*v(vdd)[0]
  meas tran ref_t when v(ref)=vh rise=2
  let sample_t = ref_t + per/2 + hold
  meas tran early_v find v(early) at=$&sample_t
  meas tran late_v find v(late) at=$&sample_t
  let early_bit = early_v gt vh
  let late_bit = late_v gt vh
  let good = $good + (early_bit eq ($side lt 0)) + (late_bit eq ($side gt 0))
  set good = "$&good"
  echo "pd: end point $side, early $&early_bit late $&late_bit"
end
let ok = $good eq 4
set ok = "$&ok"
echo "decisions_ok = $ok"

* bisect the early threshold: early is asserted below it
echo "pd: early threshold"
set low = -$span
set high = $span
repeat 10
  let td = ($low + $high)/2 - $base
  alterparam tdf = $&td
  reset
  tran 5p $tstop
  let vh = 0.5*v(vdd)[0]
  meas tran ref_t when v(ref)=vh rise=2
  let search_t = ref_t - per/4
  meas tran fb_t when v(fb)=vh rise=1 from=$&search_t
  let sample_t = ref_t + per/2 + hold
  meas tran early_v find v(early) at=$&sample_t
  let delta = fb_t - ref_t
  echo "dbg $&delta $&early_v"
  if early_v gt vh
    set low = "$&delta"
  else
    set high = "$&delta"
  end
end
let early_ps = ($low + $high)/2*1e12
set early_ps = "$&early_ps"

* bisect the late threshold: late is asserted above it
echo "pd: late threshold"
set low = -$span
set high = $span
repeat 10
  let td = ($low + $high)/2 - $base
  alterparam tdf = $&td
  reset
  tran 5p $tstop
  let vh = 0.5*v(vdd)[0]
  meas tran ref_t when v(ref)=vh rise=2
  let search_t = ref_t - per/4
  meas tran fb_t when v(fb)=vh rise=1 from=$&search_t
  let sample_t = ref_t + per/2 + hold
  meas tran late_v find v(late) at=$&sample_t
  let delta = fb_t - ref_t
  echo "dbg $&delta $&late_v"
  if late_v gt vh
    set high = "$&delta"
  else
    set low = "$&delta"
  end
end
let late_ps = ($low + $high)/2*1e12
set late_ps = "$&late_ps"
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
meas tran ref_t when v(ref)=vh rise=3
meas tran early_t when v(early)=vh fall=last
meas tran late_t when v(late)=vh rise=last
let valid_ps = (max(early_t, late_t) - ref_t)*1e12
echo "valid_ps = $&valid_ps"

* report only when both ends decided correctly
if $ok eq 1
  let early_ps = $early_ps
  let late_ps = $late_ps
  let offset_ps = (early_ps + late_ps)/2
  let width = late_ps - early_ps
  let deadzone_ps = width*(width gt 0)
  let overlap_ps = -width*(width lt 0)
  echo "offset_ps = $&offset_ps"
  echo "deadzone_ps = $&deadzone_ps"
  echo "overlap_ps = $&overlap_ps"
else
  echo "pd: a decision at the end of the search range is wrong, so no offset is reported"
end
.endc
.end
