*ng_script receiver settle time
* The first line makes ngspice run this file as commands on the current circuit,
* where a plain title would load it as a new, empty one. It is sourced after each
* start transient of the receiver testbench, reads the vectors period, supply and
* hold and the variables span and figure, and prints the figure named by figure.

* Find the settled half-period error from the last four cycles of the span. A
* failed meas keeps its old value, so preset each result to count as bad.
let half = supply / 2
let input = v(in_p) - v(in_n)
let cycles = floor($span / period)
let tolerance = 1e-12
let reference = 0
let bad = 0
let search_from = hold
let first_edge = -1
let cycle = 0
while cycle lt cycles
  let s_in = -1
  let s_clk = -1
  let s_clkb = -1
  meas tran s_in when input=0 rise=1 td=$&search_from
  meas tran s_clk when v(clk)=$&half rise=1 td=$&s_in
  meas tran s_clkb when v(clkb)=$&half rise=1 td=$&s_clk
  if cycle eq 0
    let first_edge = s_in
  end
  if cycle ge cycles - 4
    if s_in le search_from or s_clk le s_in or s_clk ge s_in + period or s_clkb le s_clk or s_clkb ge s_clk + period
      let bad = bad + 1
    end
    let reference = reference + (s_clkb - s_clk - period / 2) / 4
  end
  let search_from = s_in + period / 2
  let cycle = cycle + 1
end

* Find the last cycle that misses an edge or lies off the settled error, and
* time the settling from the first input edge to the input edge after it.
let last_off = -1
let search_from = hold
let cycle = 0
while cycle lt cycles
  let s_in = -1
  let s_clk = -1
  let s_clkb = -1
  meas tran s_in when input=0 rise=1 td=$&search_from
  meas tran s_clk when v(clk)=$&half rise=1 td=$&s_in
  meas tran s_clkb when v(clkb)=$&half rise=1 td=$&s_clk
  let off = 0
  if s_in le search_from or s_clk le s_in or s_clk ge s_in + period or s_clkb le s_clk or s_clkb ge s_clk + period
    let off = 1
  end
  if abs(s_clkb - s_clk - period / 2 - reference) gt tolerance
    let off = 1
  end
  if off gt 0
    let last_off = cycle
  end
  let search_from = s_in + period / 2
  let cycle = cycle + 1
end

* print the settle time, or void it
if cycles lt 8 or first_edge le hold
  echo "rx: fewer than eight input edges after $&hold s, so no $figure figure is reported"
else
  if bad gt 0 or last_off ge cycles - 4
    echo "rx: the receiver had not settled within the last four of $&cycles cycles, so no $figure figure is reported"
  else
    let settle_ns = (last_off + 1) * period * 1e9
    echo "$figure = $&settle_ns"
  end
end
