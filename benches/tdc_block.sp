* TDC block testbench
.param freq=800e6
.param per={1/freq}
.param edge=100p
.param step=45p
.param slip=5p
.param en_rise={2.63*per}
.param fall_phase=0.31
.param en_fall={(10+fall_phase)*per}
.param hold_time=20.5n
.param stop={en_fall+per+hold_time}
.param half={vdd/2}
.param low={0.2*vdd}
.param high={0.8*vdd}
.param rise_offset=25p
.param rise_window=35p
.param fall_span=300p

* values used by the checks
.csparam per={per}
.csparam half={half}
.csparam en_rise={en_rise}
.csparam en_fall={en_fall}
.csparam low={low}
.csparam high={high}
.csparam stop={stop}
.csparam rise_offset={rise_offset}
.csparam rise_window={rise_window}
.csparam fall_span={fall_span}

vdd vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}

* reference clock, rising half a period after tap 0
vclkb clkb_src 0 pulse(0 {vdd} {per/2} {edge} {edge} {per/2-edge} {per})
xrclkb clkb_src clkb sky130_fd_pr__res_generic_po w=1 l=10

* enable, at an arbitrary phase to clkb
ven en_src 0 pwl(0 0 {en_rise} 0 {en_rise+edge} {vdd} {en_fall} {vdd} {en_fall+edge} 0)
xren en_src en sky130_fd_pr__res_generic_po w=1 l=20

* taps, a ramp of edges that slips a little later every cycle
.param tap_per={per+slip}
vt0 ts0 0 pulse(0 {vdd} {0*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt1 ts1 0 pulse(0 {vdd} {1*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt2 ts2 0 pulse(0 {vdd} {2*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt3 ts3 0 pulse(0 {vdd} {3*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt4 ts4 0 pulse(0 {vdd} {4*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt5 ts5 0 pulse(0 {vdd} {5*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt6 ts6 0 pulse(0 {vdd} {6*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt7 ts7 0 pulse(0 {vdd} {7*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt8 ts8 0 pulse(0 {vdd} {8*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt9 ts9 0 pulse(0 {vdd} {9*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt10 ts10 0 pulse(0 {vdd} {10*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt11 ts11 0 pulse(0 {vdd} {11*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt12 ts12 0 pulse(0 {vdd} {12*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt13 ts13 0 pulse(0 {vdd} {13*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt14 ts14 0 pulse(0 {vdd} {14*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt15 ts15 0 pulse(0 {vdd} {15*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt16 ts16 0 pulse(0 {vdd} {16*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt17 ts17 0 pulse(0 {vdd} {17*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt18 ts18 0 pulse(0 {vdd} {18*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt19 ts19 0 pulse(0 {vdd} {19*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt20 ts20 0 pulse(0 {vdd} {20*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt21 ts21 0 pulse(0 {vdd} {21*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt22 ts22 0 pulse(0 {vdd} {22*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt23 ts23 0 pulse(0 {vdd} {23*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt24 ts24 0 pulse(0 {vdd} {24*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt25 ts25 0 pulse(0 {vdd} {25*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt26 ts26 0 pulse(0 {vdd} {26*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt27 ts27 0 pulse(0 {vdd} {27*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt28 ts28 0 pulse(0 {vdd} {28*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt29 ts29 0 pulse(0 {vdd} {29*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt30 ts30 0 pulse(0 {vdd} {30*step} {edge} {edge} {tap_per/2-edge} {tap_per})
vt31 ts31 0 pulse(0 {vdd} {31*step} {edge} {edge} {tap_per/2-edge} {tap_per})

* Each tap is fed through about 1 kohm, near the output resistance of a line stage.
xr0 ts0 tap0 sky130_fd_pr__res_generic_po w=1 l=20
xr1 ts1 tap1 sky130_fd_pr__res_generic_po w=1 l=20
xr2 ts2 tap2 sky130_fd_pr__res_generic_po w=1 l=20
xr3 ts3 tap3 sky130_fd_pr__res_generic_po w=1 l=20
xr4 ts4 tap4 sky130_fd_pr__res_generic_po w=1 l=20
xr5 ts5 tap5 sky130_fd_pr__res_generic_po w=1 l=20
xr6 ts6 tap6 sky130_fd_pr__res_generic_po w=1 l=20
xr7 ts7 tap7 sky130_fd_pr__res_generic_po w=1 l=20
xr8 ts8 tap8 sky130_fd_pr__res_generic_po w=1 l=20
xr9 ts9 tap9 sky130_fd_pr__res_generic_po w=1 l=20
xr10 ts10 tap10 sky130_fd_pr__res_generic_po w=1 l=20
xr11 ts11 tap11 sky130_fd_pr__res_generic_po w=1 l=20
xr12 ts12 tap12 sky130_fd_pr__res_generic_po w=1 l=20
xr13 ts13 tap13 sky130_fd_pr__res_generic_po w=1 l=20
xr14 ts14 tap14 sky130_fd_pr__res_generic_po w=1 l=20
xr15 ts15 tap15 sky130_fd_pr__res_generic_po w=1 l=20
xr16 ts16 tap16 sky130_fd_pr__res_generic_po w=1 l=20
xr17 ts17 tap17 sky130_fd_pr__res_generic_po w=1 l=20
xr18 ts18 tap18 sky130_fd_pr__res_generic_po w=1 l=20
xr19 ts19 tap19 sky130_fd_pr__res_generic_po w=1 l=20
xr20 ts20 tap20 sky130_fd_pr__res_generic_po w=1 l=20
xr21 ts21 tap21 sky130_fd_pr__res_generic_po w=1 l=20
xr22 ts22 tap22 sky130_fd_pr__res_generic_po w=1 l=20
xr23 ts23 tap23 sky130_fd_pr__res_generic_po w=1 l=20
xr24 ts24 tap24 sky130_fd_pr__res_generic_po w=1 l=20
xr25 ts25 tap25 sky130_fd_pr__res_generic_po w=1 l=20
xr26 ts26 tap26 sky130_fd_pr__res_generic_po w=1 l=20
xr27 ts27 tap27 sky130_fd_pr__res_generic_po w=1 l=20
xr28 ts28 tap28 sky130_fd_pr__res_generic_po w=1 l=20
xr29 ts29 tap29 sky130_fd_pr__res_generic_po w=1 l=20
xr30 ts30 tap30 sky130_fd_pr__res_generic_po w=1 l=20
xr31 ts31 tap31 sky130_fd_pr__res_generic_po w=1 l=20

* device under test, on its own supply for power
xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 clkb en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 vdd_tdc 0 cosal_tdc

* controller inputs, one standard-cell inverter each
.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_input
xl0 q0 vdd 0 logic_input
xl1 q1 vdd 0 logic_input
xl2 q2 vdd 0 logic_input
xl3 q3 vdd 0 logic_input
xl4 q4 vdd 0 logic_input
xl5 q5 vdd 0 logic_input
xl6 q6 vdd 0 logic_input
xl7 q7 vdd 0 logic_input
xl8 q8 vdd 0 logic_input
xl9 q9 vdd 0 logic_input
xl10 q10 vdd 0 logic_input
xl11 q11 vdd 0 logic_input
xl12 q12 vdd 0 logic_input
xl13 q13 vdd 0 logic_input
xl14 q14 vdd 0 logic_input
xl15 q15 vdd 0 logic_input
xl16 q16 vdd 0 logic_input
xl17 q17 vdd 0 logic_input
xl18 q18 vdd 0 logic_input
xl19 q19 vdd 0 logic_input
xl20 q20 vdd 0 logic_input
xl21 q21 vdd 0 logic_input
xl22 q22 vdd 0 logic_input
xl23 q23 vdd 0 logic_input
xl24 q24 vdd 0 logic_input
xl25 q25 vdd 0 logic_input
xl26 q26 vdd 0 logic_input
xl27 q27 vdd 0 logic_input
xl28 q28 vdd 0 logic_input
xl29 q29 vdd 0 logic_input
xl30 q30 vdd 0 logic_input
xl31 q31 vdd 0 logic_input

.tran 2p {stop} 0 4p

.control
run
echo "TDC testbench: transient done"

* find the last sampling edge of each clock group
meas tran last_edge0 when v(xtdc.sample0)=half rise=last
meas tran last_edge1 when v(xtdc.sample8)=half rise=last
meas tran last_edge2 when v(xtdc.sample16)=half rise=last
meas tran last_edge3 when v(xtdc.sample24)=half rise=last
let last_edge = vector(4)
let last_edge[0] = last_edge0
let last_edge[1] = last_edge1
let last_edge[2] = last_edge2
let last_edge[3] = last_edge3
let edge_after_en = (vecmax(last_edge) - en_fall) * 1e12
echo "last_edge_after_en_fall_ps = $&edge_after_en"

* a last sampling pulse cut short by en would stop between the rails
meas tran last_start when v(xtdc.sample0)=low rise=last
let runt_to = last_start + per / 2
meas tran pulse_top max v(xtdc.sample0) from=$&last_start to=$&runt_to
let runt = pulse_top lt high
echo "runt_pulses = $&runt"

* clkb to sampling clock, first enabled edge
meas tran clock_delay trig v(clkb) val=half rise=1 td=$&en_rise targ v(xtdc.sample0) val=half rise=1 td=$&en_rise
let clock_delay_ps = clock_delay * 1e12
echo "clock_delay_ps = $&clock_delay_ps"
meas tran skew_a trig v(xtdc.sample0) val=half rise=1 td=$&en_rise targ v(xtdc.sample24) val=half rise=1 td=$&en_rise
let clock_skew_ps = abs(skew_a) * 1e12
echo "clock_skew_ps = $&clock_skew_ps"
meas tran clock_rise_a when v(xtdc.sample0)=low rise=1 td=$&en_rise
meas tran clock_rise_b when v(xtdc.sample0)=high rise=1 td=$&en_rise
let clock_rise_ps = (clock_rise_b - clock_rise_a) * 1e12
echo "clock_rise_ps = $&clock_rise_ps"

* compare the ideal word at each group's last edge with the word held on q
* A rising tap is decided just after the sampling clock crosses half supply and a
* falling one well before it. Taps that cross near either instant may read either way
* and may still be resolving one cycle after en falls, so they are left out of the
* droop check.
let hold_from = en_fall + per
let expected = vector(32)
let held = vector(32)
let droop = vector(32)
let near = vector(32)
let bit = 0
while bit < 32
  let group = floor(bit / 8)
  let decide = last_edge[$&group] + rise_offset
  let window_start = decide - rise_window
  let window_end = decide + rise_window
  let falling_start = last_edge[$&group] - fall_span
  meas tran tap_level find v(tap$&bit) at=$&decide
  meas tran tap_early find v(tap$&bit) at=$&window_start
  meas tran tap_late find v(tap$&bit) at=$&window_end
  meas tran tap_before find v(tap$&bit) at=$&falling_start
  meas tran q_low min v(q$&bit) from=$&hold_from to=$&stop
  meas tran q_high max v(q$&bit) from=$&hold_from to=$&stop
  let expected[$&bit] = tap_level gt half
  let held[$&bit] = q_low gt half
  let near[$&bit] = ((tap_early gt half) ne (tap_late gt half)) + ((tap_before gt half) * (tap_level lt half))
  if q_low > half
    let droop[$&bit] = 2 * half - q_low
  else
    let droop[$&bit] = q_high
  end
  if near[$&bit] > 0
    let droop[$&bit] = 0
  end
  let bit = bit + 1
end

* first 1-to-0 transition, 32 when none
let k_expected = 32
let k_held = 32
let bit = 31
while bit > 0
  let before = bit - 1
  if expected[$&before] > 0.5
    if expected[$&bit] < 0.5
      let k_expected = bit
    end
  end
  if held[$&before] > 0.5
    if held[$&bit] < 0.5
      let k_held = bit
    end
  end
  let bit = bit - 1
end
let wrong = mean(abs(expected - held) * (near eq 0)) * 32
let marginal = mean(near gt 0) * 32
let droop_mv = vecmax(droop) * 1e3
let hold_ns = (stop - hold_from) * 1e9

* print both words, bit 0 first
set expected_word = ""
set held_word = ""
let bit = 0
while bit < 32
  let level = expected[$&bit]
  set expected_word = "$expected_word$&level"
  let level = held[$&bit]
  set held_word = "$held_word$&level"
  let bit = bit + 1
end
echo "expected word $expected_word"
echo "held word     $held_word"
echo "k_expected = $&k_expected"
* the front may move one tap when the last 1 or the first 0 sits in its window
let front = k_expected
if front > 31
  let front = 31
end
let last_one = front - 1
let slack = (near[$&front] + near[$&last_one]) gt 0
if abs(k_held - k_expected) > slack
  echo "transition check FAILED"
  let transition_ok = 0
else
  echo "transition check passed"
  let transition_ok = 1
end
echo "transition_ok = $&transition_ok"
echo "k_held = $&k_held"
echo "wrong_bits = $&wrong"
echo "marginal_bits = $&marginal"
echo "q_droop_mv = $&droop_mv"
echo "hold_checked_ns = $&hold_ns"

* word that a stray edge at the end would have taken
let bit = 0
let changed = 0
while bit < 32
  let group = floor(bit / 8)
  let at_time = last_edge[$&group] + rise_offset + per * floor((stop - last_edge[$&group] - rise_offset) / per)
  meas tran tap_stray find v(tap$&bit) at=$&at_time
  let changed = changed + abs((tap_stray gt half) - held[$&bit])
  let bit = bit + 1
end
echo "bits_moved_during_hold = $&changed"

* charge into clkb over one enabled rising edge
let clkb_from = en_rise + 1.5 * per - 10p
let clkb_to = en_rise + 2 * per - 20p
meas tran clkb_charge integ i(vclkb) from=$&clkb_from to=$&clkb_to
let clkb_load_ff = abs(clkb_charge) / (2 * half) * 1e15
echo "clkb_load_ff = $&clkb_load_ff"

* charge into one tap over a rising edge while held
meas tran tap_rise when v(tap20)=half rise=last
let load_from = tap_rise - 80p
let load_to = tap_rise + 150p
meas tran tap_charge integ i(vt20) from=$&load_from to=$&load_to
let tap_load_ff = abs(tap_charge) / (2 * half) * 1e15
echo "tap_load_ff = $&tap_load_ff"

* supply power, enabled and held
let on_from = en_rise + per
meas tran current_on avg i(vtdc) from=$&on_from to=$&en_fall
let power_on_uw = abs(current_on) * 2 * half * 1e6
meas tran current_off avg i(vtdc) from=$&hold_from to=$&stop
let power_off_uw = abs(current_off) * 2 * half * 1e6
echo "power_enabled_uw = $&power_on_uw"
echo "power_held_uw = $&power_off_uw"
.endc
.end
