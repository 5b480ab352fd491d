* Line sweep measurement on ideal waveforms

.param period=1.25n tap_first=@tap_first@ tap_step=@tap_step@ on0=1 on1=0 on2=0 on3=0

* supply
Vvdd vdd 0 1.8

* taps a fixed step apart, each with 60 ps edges
Vtap0 tap0 0 pulse(0 1.8 {tap_first + 0 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap1 tap1 0 pulse(0 1.8 {tap_first + 1 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap2 tap2 0 pulse(0 1.8 {tap_first + 2 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap3 tap3 0 pulse(0 1.8 {tap_first + 3 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap4 tap4 0 pulse(0 1.8 {tap_first + 4 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap5 tap5 0 pulse(0 1.8 {tap_first + 5 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap6 tap6 0 pulse(0 1.8 {tap_first + 6 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap7 tap7 0 pulse(0 1.8 {tap_first + 7 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap8 tap8 0 pulse(0 1.8 {tap_first + 8 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap9 tap9 0 pulse(0 1.8 {tap_first + 9 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap10 tap10 0 pulse(0 1.8 {tap_first + 10 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap11 tap11 0 pulse(0 1.8 {tap_first + 11 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap12 tap12 0 pulse(0 1.8 {tap_first + 12 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap13 tap13 0 pulse(0 1.8 {tap_first + 13 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap14 tap14 0 pulse(0 1.8 {tap_first + 14 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap15 tap15 0 pulse(0 1.8 {tap_first + 15 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap16 tap16 0 pulse(0 1.8 {tap_first + 16 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap17 tap17 0 pulse(0 1.8 {tap_first + 17 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap18 tap18 0 pulse(0 1.8 {tap_first + 18 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap19 tap19 0 pulse(0 1.8 {tap_first + 19 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap20 tap20 0 pulse(0 1.8 {tap_first + 20 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap21 tap21 0 pulse(0 1.8 {tap_first + 21 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap22 tap22 0 pulse(0 1.8 {tap_first + 22 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap23 tap23 0 pulse(0 1.8 {tap_first + 23 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap24 tap24 0 pulse(0 1.8 {tap_first + 24 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap25 tap25 0 pulse(0 1.8 {tap_first + 25 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap26 tap26 0 pulse(0 1.8 {tap_first + 26 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap27 tap27 0 pulse(0 1.8 {tap_first + 27 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap28 tap28 0 pulse(0 1.8 {tap_first + 28 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap29 tap29 0 pulse(0 1.8 {tap_first + 29 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap30 tap30 0 pulse(0 1.8 {tap_first + 30 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})
Vtap31 tap31 0 pulse(0 1.8 {tap_first + 31 * tap_step - 30p} 60p 60p {period / 2 - 60p} {period})

* clk_smp, one waveform for each pass of the sweep
Vpass0 smp0 0 pwl(@smp0@)
Vpass1 smp1 0 pwl(@smp1@)
Vpass2 smp2 0 pwl(@smp2@)
Vpass3 smp3 0 pwl(@smp3@)
Bsmp clk_smp 0 V = v(smp0) * {on0} + v(smp1) * {on1} + v(smp2) * {on2} + v(smp3) * {on3}

.control

* run the passes of the line testbench's sweep
set pass = 0
while $pass < 4
  if $pass = 0
    set per = 1.25e-9
    set fine_code = -1
    set mhz = 800
  end
  if $pass = 1
    set per = 1.25e-9
    set fine_code = 8
    set mhz = 800
  end
  if $pass = 2
    set per = 2e-9
    set fine_code = 8
    set mhz = 500
  end
  if $pass = 3
    set per = 1.25e-9
    set fine_code = 15
    set mhz = 800
  end
  alterparam period = $per
  alterparam on0 = 0
  alterparam on1 = 0
  alterparam on2 = 0
  alterparam on3 = 0
  alterparam on$pass = 1
  reset
  let per = $per
  let t0 = 0.2e-9 + 2.35 * per
  let tmax = per / 200
  let tstop = t0 + 65 * per
  tran $&tmax $&tstop 0 $&tmax
  source $ROOT/benches/line_sweep.ctl
  let next = $pass + 1
  set pass = "$&next"
end
.endc

.end
