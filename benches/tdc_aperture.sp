* TDC aperture testbench
.param freq=800e6
.param per={1/freq}
.param edge=100p
.param shift=0
.param shift_fall=0
.param points=21
.param first=-10p
.param spacing=3p
.param fall_first=-250p
.param fall_spacing=10p
.param stop={2.5*per+1n}
.param half={vdd/2}
.param check={0.5*per}
.csparam half={half}
.csparam points={points}
.csparam first={first}
.csparam spacing={spacing}
.csparam fall_first={fall_first}
.csparam fall_spacing={fall_spacing}
.csparam check={check}
.csparam per={per}

vdd vdd 0 {vdd}

* reference clock, enable held high
vclkb clkb_src 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2-edge} {per})
xrclkb clkb_src clkb sky130_fd_pr__res_generic_po w=1 l=10
xren vdd en sky130_fd_pr__res_generic_po w=1 l=20

* The swept sampling edge follows the rise of clkb at 2.5 periods. shift moves the
* rising edges of taps 16 and 17 across it, shift_fall the falling edges of taps 18
* and 19. The edge before it sets q to the opposite of the value that it should take,
* and is the first one that the enable latches pass whatever their power-up state.
.param t2={2.5*per+shift}
.param t2_fall={2.5*per+shift_fall}
.param t1={2*per}
vrise0 src16 0 pwl(0 0 {t2} 0 {t2+edge} {vdd})
vrise1 src17 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
vfall0 src18 0 pwl(0 {vdd} {t2_fall} {vdd} {t2_fall+edge} 0)
vfall1 src19 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2_fall} {vdd} {t2_fall+edge} 0)
xr16 src16 tap16 sky130_fd_pr__res_generic_po w=1 l=20
xr17 src17 tap17 sky130_fd_pr__res_generic_po w=1 l=20
xr18 src18 tap18 sky130_fd_pr__res_generic_po w=1 l=20
xr19 src19 tap19 sky130_fd_pr__res_generic_po w=1 l=20

* other taps static, low half and high half
xr0 vdd tap0 sky130_fd_pr__res_generic_po w=1 l=20
xr1 vdd tap1 sky130_fd_pr__res_generic_po w=1 l=20
xr2 vdd tap2 sky130_fd_pr__res_generic_po w=1 l=20
xr3 vdd tap3 sky130_fd_pr__res_generic_po w=1 l=20
xr4 vdd tap4 sky130_fd_pr__res_generic_po w=1 l=20
xr5 vdd tap5 sky130_fd_pr__res_generic_po w=1 l=20
xr6 vdd tap6 sky130_fd_pr__res_generic_po w=1 l=20
xr7 vdd tap7 sky130_fd_pr__res_generic_po w=1 l=20
xr8 vdd tap8 sky130_fd_pr__res_generic_po w=1 l=20
xr9 vdd tap9 sky130_fd_pr__res_generic_po w=1 l=20
xr10 vdd tap10 sky130_fd_pr__res_generic_po w=1 l=20
xr11 vdd tap11 sky130_fd_pr__res_generic_po w=1 l=20
xr12 vdd tap12 sky130_fd_pr__res_generic_po w=1 l=20
xr13 vdd tap13 sky130_fd_pr__res_generic_po w=1 l=20
xr14 vdd tap14 sky130_fd_pr__res_generic_po w=1 l=20
xr15 vdd tap15 sky130_fd_pr__res_generic_po w=1 l=20
xr20 0 tap20 sky130_fd_pr__res_generic_po w=1 l=20
xr21 0 tap21 sky130_fd_pr__res_generic_po w=1 l=20
xr22 0 tap22 sky130_fd_pr__res_generic_po w=1 l=20
xr23 0 tap23 sky130_fd_pr__res_generic_po w=1 l=20
xr24 0 tap24 sky130_fd_pr__res_generic_po w=1 l=20
xr25 0 tap25 sky130_fd_pr__res_generic_po w=1 l=20
xr26 0 tap26 sky130_fd_pr__res_generic_po w=1 l=20
xr27 0 tap27 sky130_fd_pr__res_generic_po w=1 l=20
xr28 0 tap28 sky130_fd_pr__res_generic_po w=1 l=20
xr29 0 tap29 sky130_fd_pr__res_generic_po w=1 l=20
xr30 0 tap30 sky130_fd_pr__res_generic_po w=1 l=20
xr31 0 tap31 sky130_fd_pr__res_generic_po w=1 l=20

xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 clkb en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 vdd 0 cosal_tdc

* controller inputs on the swept bits
.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_input
xl16 q16 vdd 0 logic_input
xl17 q17 vdd 0 logic_input
xl18 q18 vdd 0 logic_input
xl19 q19 vdd 0 logic_input

.tran 2p {stop} 0 2p

.control
* centre the sweeps on the sampling edge
let t_swept_now = 2.25 * per
set t_swept = "$&t_swept_now"
run
meas tran clock2 when v(xtdc.sample16)=half rise=1 td=$t_swept
meas tran clkb2 when v(clkb)=half rise=1 td=$t_swept
let clock_delay_now = clock2 - clkb2
set clock_delay = "$&clock_delay_now"
meas tran data_edge when v(tap16)=half rise=1
let centre_now = clock2 - data_edge
set centre = "$&centre_now"
let size_now = points
set size = "$&size_now"
echo "aperture centring run done"

* Each run makes a new plot, so results are carried in a shell list.
set results = ( )
set run_index = 0
while $run_index < $size
  let shift_now = $centre + first + $run_index * spacing
  alterparam shift = $&shift_now
  let shift_now = $centre + fall_first + $run_index * fall_spacing
  alterparam shift_fall = $&shift_now
  reset
  run

  meas tran clock2 when v(xtdc.sample16)=half rise=1 td=$t_swept
  let late = clock2 + check
  meas tran edge16 when v(tap16)=half rise=1
  meas tran edge17 when v(tap17)=half rise=1 td=$t_swept
  meas tran edge18 when v(tap18)=half fall=1
  meas tran edge19 when v(tap19)=half fall=1 td=$t_swept
  foreach bit 16 17 18 19
    meas tran q_end find v(q$bit) at=$&late
    meas tran q_start find v(q$bit) at=$&clock2
    let offset_now = edge$bit - clock2
    let taken_now = abs((q_end gt half) - (q_start gt half))
    let delay_now = 0
    if taken_now > 0.5
      if q_end > half
        meas tran q_cross when v(q$bit)=half rise=last from=$&clock2 to=$&late
      else
        meas tran q_cross when v(q$bit)=half fall=last from=$&clock2 to=$&late
      end
      let delay_now = q_cross - clock2
    end
    set results = ( $results $&offset_now $&taken_now $&delay_now )
  end
  echo "aperture run $run_index of $size done"
  let next = $run_index + 1
  set run_index = "$&next"
end

* unpack into columns, bit 16 to 19
let size_now = $size
let offset = vector(4 * size_now) * 0
let taken = vector(4 * size_now) * 0
let delay = vector(4 * size_now) * 0
let item = 0
foreach value $results
  let run_now = floor(item / 12)
  let column = floor((item - 12 * run_now) / 3)
  let field = item - 12 * run_now - 3 * column
  let slot = column * size_now + run_now
  if field = 0
    let offset[$&slot] = $value
  end
  if field = 1
    let taken[$&slot] = $value
  end
  if field = 2
    let delay[$&slot] = $value
  end
  let item = item + 1
end

* window edges at 10 percent push-out of the clock-to-q delay
* Bits 16 and 18 take the new value when their data edge is early, 17 and 19 when late.
let bound = vector(4) * 0
let flip = vector(4) * 0
let nominal = vector(4) * 0
foreach column 0 2
  let reference = $column * size_now
  let nominal[$column] = delay[$&reference]
  let run_now = 0
  while run_now < size_now
    let slot = $column * size_now + run_now
    if taken[$&slot] > 0.5
      let flip[$column] = offset[$&slot]
      if delay[$&slot] le 1.1 * nominal[$column]
        let bound[$column] = offset[$&slot]
      end
    end
    let run_now = run_now + 1
  end
end
foreach column 1 3
  let reference = $column * size_now + size_now - 1
  let nominal[$column] = delay[$&reference]
  let run_now = size_now - 1
  while run_now >= 0
    let slot = $column * size_now + run_now
    if taken[$&slot] > 0.5
      let flip[$column] = offset[$&slot]
      if delay[$&slot] le 1.1 * nominal[$column]
        let bound[$column] = offset[$&slot]
      end
    end
    let run_now = run_now - 1
  end
end

* print the sweep, then the figures
let column = 0
while column < 4
  let run_now = 0
  while run_now < size_now
    let slot = column * size_now + run_now
    let offset_ps = offset[$&slot] * 1e12
    let delay_ps = delay[$&slot] * 1e12
    let taken_now = taken[$&slot]
    let tap_now = 16 + column
    echo "sweep tap $&tap_now offset $&offset_ps taken $&taken_now delay $&delay_ps"
    let run_now = run_now + 1
  end
  let column = column + 1
end
let clock_delay_ps = $clock_delay * 1e12
let aperture_rise_ps = (flip[1] - flip[0]) * 1e12
let aperture_fall_ps = (flip[3] - flip[2]) * 1e12
let pushout_rise_ps = (bound[1] - bound[0]) * 1e12
let pushout_fall_ps = (bound[3] - bound[2]) * 1e12
let sample_offset_rise_ps = (flip[0] + flip[1]) / 2 * 1e12
let sample_offset_fall_ps = (flip[2] + flip[3]) / 2 * 1e12
let sampling_delay_rise_ps = clock_delay_ps + sample_offset_rise_ps
let sampling_delay_fall_ps = clock_delay_ps + sample_offset_fall_ps
let clock_to_q_rise_ps = nominal[0] * 1e12
let clock_to_q_fall_ps = nominal[2] * 1e12

* a window edge on the first or last point of its sweep is not resolved
let resolved = 1
foreach column 0 1 2 3
  let start_slot = $column * size_now
  let end_slot = $column * size_now + size_now - 1
  if taken[$&start_slot] eq taken[$&end_slot]
    let resolved = 0
  end
end
echo "sweeps_resolved = $&resolved"
echo "clock_delay_ps = $&clock_delay_ps"
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "pushout_rise_ps = $&pushout_rise_ps"
echo "pushout_fall_ps = $&pushout_fall_ps"
echo "sample_offset_rise_ps = $&sample_offset_rise_ps"
echo "sample_offset_fall_ps = $&sample_offset_fall_ps"
echo "sampling_delay_rise_ps = $&sampling_delay_rise_ps"
echo "sampling_delay_fall_ps = $&sampling_delay_fall_ps"
echo "clock_to_q_rise_ps = $&clock_to_q_rise_ps"
echo "clock_to_q_fall_ps = $&clock_to_q_fall_ps"
.endc
.end
