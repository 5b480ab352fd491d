*ng_script line fine range
* The first line makes ngspice run this file as commands on the current circuit.
* It reads the variables range_code0 and range_code1 (ps, fine code 15 less
* fine code 0 at coarse codes 0 and 1) and step_max (ps, the largest coarse
* step), and prints the fine range and LSB. The range is the smaller of the
* two codes', since either can lock, and the LSB the larger.

let range0 = $range_code0
let range1 = $range_code1
let step = $step_max
let fine_range_code0_ps = range0
let fine_range_code1_ps = range1
let fine_range_ps = range0
let fine_lsb_ps = range1 / 15
if range1 lt range0
  let fine_range_ps = range1
  let fine_lsb_ps = range0 / 15
end
print fine_range_code0_ps fine_range_code1_ps fine_range_ps fine_lsb_ps
if step gt 0
  let fine_range_steps = fine_range_ps / step
  print fine_range_steps
else
  echo "line: no coarse step was measured, so no fine range in steps is reported"
end
