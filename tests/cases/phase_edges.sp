* Phase bench edge measurement on ideal edges

.param period=1.25n start=0.2n settle=4 cycles=2
.csparam period={period}
.csparam supply=1.8
.csparam start={start}
.csparam settle={settle}
.csparam cycles={cycles}

* drive the measured nodes
Vclk clk 0 @clk@
Vclkb clkb 0 @clkb@
Vsmp clk_smp 0 @clk_smp@
Vearly early 0 @early@
Vlate late 0 @late@

.control
let stop = start + (settle + cycles) * period + 0.8e-9
set tstop = "$&stop"
tran 1p $tstop 0 10p
source $ROOT/benches/phase_edges.ctl

* report the figures of a valid run only
if run_valid eq 0
  echo "phase: an edge or decision is missing or invalid"
else
  let error_ps = run_error * 1e12
  let rx_ps = run_rx * 1e12
  let pd_ps = run_pd * 1e12
  echo "error_ps = $&error_ps"
  echo "rx_ps = $&rx_ps"
  echo "pd_ps = $&pd_ps"
  echo "decision = $&run_decision"
end
echo "valid = $&run_valid"
.endc

.end
