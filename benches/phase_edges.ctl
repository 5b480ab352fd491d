*ng_script phase bench edges and decision
* The first line makes ngspice run this file as commands on the current circuit,
* where a plain title would load it as a new, empty one. It reads the vectors
* period, supply, start, settle, cycles and stop, and sets run_error, run_rx and
* run_pd in seconds, run_decision (1 early, -1 late, 0 neither) and run_valid.

let half = supply / 2
let run_valid = 1
let run_decision = 0
let error_sum = 0
let rx_sum = 0
let pd_sum = 0
let decision_changes = 0
let decision_before = 2
let cycle = 0
while cycle lt cycles
  * time one input edge's clk, clkb and clk_smp rises
  * A failed meas keeps its old value, so preset each result to count as bad.
  let t_input = start + (settle + cycle) * period
  let t_clk = -1
  let t_clkb = -1
  let t_smp = -1
  let early_v = -1
  let late_v = -1
  meas tran t_clk when v(clk)=$&half rise=1 from=$&t_input
  let search_from = t_clk + period / 4
  meas tran t_clkb when v(clkb)=$&half rise=1 from=$&search_from
  meas tran t_smp when v(clk_smp)=$&half rise=1 from=$&search_from
  if t_clk le t_input or t_clk ge t_input + period
    let run_valid = 0
  end
  if t_clkb le search_from or t_clkb ge search_from + period / 2
    let run_valid = 0
  end
  if t_smp le search_from or t_smp ge search_from + period / 2
    let run_valid = 0
  end

  * read the latched decision as the divider would, after the later input edge
  let t_read = t_clkb + (t_smp - t_clkb) * (t_smp gt t_clkb) + period / 2 + 100e-12
  if t_read ge stop
    let run_valid = 0
    let t_read = stop
  end
  meas tran early_v find v(early) at=$&t_read
  meas tran late_v find v(late) at=$&t_read
  let early_bit = early_v gt half
  let late_bit = late_v gt half
  if early_v lt -0.5 or late_v lt -0.5 or (early_bit and late_bit)
    let run_valid = 0
  end
  let run_decision = early_bit - late_bit
  if decision_before ne 2 and run_decision ne decision_before
    let decision_changes = decision_changes + 1
  end
  let decision_before = run_decision

  let error_sum = error_sum + t_smp - t_clk - period / 2
  let rx_sum = rx_sum + t_clkb - t_clk - period / 2
  let pd_sum = pd_sum + t_smp - t_clkb
  let cycle = cycle + 1
end

let run_error = error_sum / cycles
let run_rx = rx_sum / cycles
let run_pd = pd_sum / cycles

* The last decision counts, as in the loop. A change between the measured
* cycles means the edges are still settling, which a longer settle must cure.
if decision_changes gt 0
  echo "phase: the decision changed within the measured cycles"
end
