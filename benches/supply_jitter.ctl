*ng_script supply ripple jitter
* The first line makes ngspice run this file as commands on the current circuit,
* where a plain title would load it as a new, empty one. It is sourced after each
* transient of the supply ripple testbench, reads the vectors period, supply and
* settle and the variables span and millivolts, and prints the flat figures when
* millivolts is 0.

* Take each delay from trig and targ, since a time that meas returns keeps only
* seven digits, which is 0.1 ps past 100 ns.
let half = supply / 2
let edges = floor($span / period + 0.5)
let input = v(in_p) - v(in_n)
let delay_min = 1
let delay_max = -1
let receiver_min = 1
let receiver_max = -1
let delay_sum = 0
let bad = 0
let search_from = settle
let edge = 0
while edge lt edges
  * A failed meas keeps the old value, so preset each result to count as bad.
  let t_in = -1
  let delay = -1
  let receiver = -1
  meas tran t_in when input=0 rise=1 td=$&search_from
  meas tran delay trig input val=0 rise=1 td=$&search_from targ v(clk_smp) val=$&half rise=1 td=$&t_in
  meas tran receiver trig input val=0 rise=1 td=$&search_from targ v(clk) val=$&half rise=1 td=$&t_in
  if t_in le 0 or delay le 0 or delay ge period or receiver le 0 or receiver ge period
    let bad = bad + 1
  end
  let delay_min = delay_min + (delay - delay_min) * (delay lt delay_min)
  let delay_max = delay_max + (delay - delay_max) * (delay gt delay_max)
  let receiver_min = receiver_min + (receiver - receiver_min) * (receiver lt receiver_min)
  let receiver_max = receiver_max + (receiver - receiver_max) * (receiver gt receiver_max)
  let delay_sum = delay_sum + delay
  let search_from = t_in + period / 2
  let edge = edge + 1
end

* print the spreads, or void them
if edges lt 1
  echo "supply: no input edge in the $span s window, so no figure is reported"
else
  let spread_ps = (delay_max - delay_min) * 1e12
  let receiver_ps = (receiver_max - receiver_min) * 1e12
  let mean_ps = delay_sum / edges * 1e12
  if bad gt 0
    echo "supply: $&bad of $&edges input edges have no rise of clk or clk_smp within one period, so no figure is reported"
  else
    if $millivolts eq 0
      echo "jitter_flat_pp_ps = $&spread_ps"
      echo "receiver_flat_pp_ps = $&receiver_ps"
      echo "delay_flat_mean_ps = $&mean_ps"
    else
      echo "jitter_pp_ps = $&spread_ps"
      echo "receiver_pp_ps = $&receiver_ps"
      echo "delay_mean_ps = $&mean_ps"
    end
  end
end
