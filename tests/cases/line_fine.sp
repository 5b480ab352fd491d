* Line fine range from the two coarse codes' ranges

Vdd vdd 0 1.8
Rload vdd 0 1k

.control
op
set range_code0 = @range_code0@
set range_code1 = @range_code1@
set step_max = @step_max@
source $ROOT/benches/line_fine.ctl
.endc
.end
