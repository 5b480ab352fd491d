* Detector threshold search on ideal edges

.param per=1.25n start=0.3n ramp=50p tdf=0 hold=100p vdd=1.8
.param skew=-39p early_at=@early_at@ late_at=@late_at@
.csparam per={per}
.csparam hold={hold}
.csparam start={start}

* ref rises half a period after start, fb skew + tdf after it
Vdd vdd 0 {vdd}
Vref clkb 0 pulse(0 {vdd} {start + per/2 - ramp/2} {ramp} {ramp} {per/2 - ramp} {per})
Vfb clk_smp 0 pulse(0 {vdd} {start + per/2 + skew + tdf - ramp/2} {ramp} {ramp} {per/2 - ramp} {per})

* decisions of a detector with known thresholds, both wrong until five cycles are over
Bearly early 0 V = time > {start + 5*per} ? {vdd*(skew + tdf < early_at)} : {vdd}
Blate late 0 V = time > {start + 5*per} ? {vdd*(skew + tdf > late_at)} : 0

.control
set readcycle = 6
set span = 6.4e-12
set spanmax = 25.6e-12
set res = 0.2e-12
* the calibration run's skew, which the search corrects from its probes
set base = -38.3e-12
let stop = start + $readcycle*per + hold + 500e-12
set tsearch = "$&stop"
source $ROOT/benches/pd_search.ctl
echo "search_ok = $search_ok"
echo "early_th = $early_th"
echo "late_th = $late_th"
.endc
.end
