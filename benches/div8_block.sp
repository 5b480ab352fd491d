* Divide-by-8 block testbench

.param vsupply={vdd}
.param period=1.25n
.param valid_before=325p
.param valid_after=625p
.param edge=50p
.param t0=3n
.param vdd_start={vdd}
.param ramp=1p
.param init0={vdd} init1=0 init2=0 init3=0 init_q=0
.csparam vsupply={vsupply}
.csparam t0={t0}

* supplies, the divider on its own to read its power
Vdd vdd 0 pwl(0 {vdd_start} {ramp} {vsupply})
Vdut vdd_dut 0 pwl(0 {vdd_start} {ramp} {vsupply})

* reference clock through a kit resistor and two inverters
Vclk clk_src 0 pulse(0 {vsupply} {t0-edge/2} {edge} {edge} {period/2-edge} {period})
XRclk clk_src clk_r sky130_fd_pr__res_generic_po w=0.5 l=5
XMclkp1 clk_n clk_r vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclkn1 clk_n clk_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclkp2 in clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclkn2 in clk_n 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin in 0 12f $ wire, estimate, as on the receiver's clock net

* Detector decisions, each valid from valid_before ahead of a reference edge to
* valid_after past it and inverted elsewhere, so a capture outside the window
* reads wrong. The pattern repeats every three reference cycles (early 1 0 0,
* late 0 1 0) and is built of pulses in series, because a repeating PWL stalls
* the time step here. Each source has the clock's own driver, so its delay cancels.
.param gap_mid={(period+valid_after-valid_before)/2}
.param open0={t0-valid_before} close0={t0+valid_after}
.param open1={open0+period} close1={close0+period} mid0={t0+gap_mid}
.param open2={open0+2*period} close2={close0+2*period} mid1={mid0+period} mid2={mid0+2*period}
Vearly1 early_src early_a pulse(0 {vsupply} {open0-edge/2} {edge} {edge} {close0-open0-edge} {3*period})
Vearly2 early_a early_b pulse(0 {vsupply} {mid0-edge/2} {edge} {edge} {open1-mid0-edge} {3*period})
Vearly3 early_b early_c pulse(0 {vsupply} {close1-edge/2} {edge} {edge} {open2-close1-edge} {3*period})
Vearly4 early_c 0 pulse(0 {vsupply} {close2-edge/2} {edge} {edge} {mid2-close2-edge} {3*period})
Vlate1 late_src late_a pulse(0 {vsupply} {close2-3*period-edge/2} {edge} {edge} {open0-close2+3*period-edge} {3*period})
Vlate2 late_a late_b pulse(0 {vsupply} {close0-edge/2} {edge} {edge} {mid0-close0-edge} {3*period})
Vlate3 late_b late_c pulse(0 {vsupply} {open1-edge/2} {edge} {edge} {close1-open1-edge} {3*period})
Vlate4 late_c 0 pulse(0 {vsupply} {mid1-edge/2} {edge} {edge} {open2-mid1-edge} {3*period})

* decision drivers, copies of the clock driver loaded like the clock pin
XRearly early_src early_r sky130_fd_pr__res_generic_po w=0.5 l=5
XMearlyp1 early_n early_r vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMearlyn1 early_n early_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMearlyp2 early early_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMearlyn2 early early_n 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cearly early 0 13f
XRlate late_src late_r sky130_fd_pr__res_generic_po w=0.5 l=5
XMlatep1 late_n late_r vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlaten1 late_n late_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatep2 late late_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlaten2 late late_n 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clate late 0 13f

* device under test
Xdut in early late clk_ctl early_q late_q ld vdd_dut 0 cosal_div8

* Loads stand for the controller's clock-tree input (10 fF) and its flop and
* clock-gate inputs (5 fF each).
XMctlp ctl_load clk_ctl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMctln ctl_load clk_ctl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMeqp eq_load early_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMeqn eq_load early_q 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlqp lq_load late_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlqn lq_load late_q 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldp ld_load ld vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldn ld_load ld 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start states for the counter and capture outputs. The states of the unused
* Johnson loop are applied in turn, and one case ramps the supply from 0 V.
.ic v(xdut.count0)={init0} v(xdut.count1)={init1} v(xdut.count2)={init2} v(xdut.count3)={init3}
.ic v(early_q)={init_q} v(late_q)={init_q}

.options method=trap

.control
set num_threads=1
let threshold = vsupply/2

* Cases: frequency, data window (0 as the detector gives it, 1 only 110 ps
* either side of the edge at the sources, which the drivers narrow to about
* 100 ps at the pins) and start state (count0 is bit 0, 0 ramps the supply).
compose freqs values 500e6 800e6 1e9 400e6 500e6 800e6 1e9 400e6 800e6
compose windows values 0 0 0 0 1 1 1 1 0
compose starts values 2 5 11 6 13 10 4 9 0
let ncase = length(freqs)
let ncycles = 3

let delay_min = 1
let delay_max = 0
let duty_min = 100
let duty_max = 0
let setup_min = 1
let hold_min = 1
let errors = 0
let window_errors = 0
let power_800 = 0

let icase = 0
while icase < ncase
  let period_now = 1/freqs[icase]
  let state = starts[icase]
  let start0 = vsupply*(state - 2*floor(state/2))
  let start1 = vsupply*(floor(state/2) - 2*floor(state/4))
  let start2 = vsupply*(floor(state/4) - 2*floor(state/8))
  let start3 = vsupply*floor(state/8)
  let supply_start = vsupply
  let supply_ramp = 1e-12
  let start_q = vsupply
  if state = 0
    let supply_start = 0
    let supply_ramp = 2e-9
    let start_q = 0
  end
  if windows[icase] = 0
    let before = period_now/2 - 300e-12
    let after = period_now/2
  else
    let before = 110e-12
    let after = 110e-12
  end
  alterparam period = $&period_now
  alterparam valid_before = $&before
  alterparam valid_after = $&after
  alterparam vdd_start = $&supply_start
  alterparam ramp = $&supply_ramp
  alterparam init0 = $&start0
  alterparam init1 = $&start1
  alterparam init2 = $&start2
  alterparam init3 = $&start3
  alterparam init_q = $&start_q
  reset
  let tcheck = t0 + 16*period_now
  let tstop = tcheck + (ncycles + 1)*8*period_now + 2*period_now
  tran 2p $&tstop

  let case_errors = 0
  let case_delay_min = 1
  let case_delay_max = 0
  let case_setup = 1
  let case_hold = 1
  let t_from = tcheck
  let cycle = 0
  while cycle < ncycles
    * controller clock edge and the reference edge that launched it
    let t_ctl_rise = -1
    meas tran t_ctl_rise when v(clk_ctl)=$&threshold rise=1 from=$&t_from
    let t_from = t_ctl_rise - period_now
    let t_ref_edge = -1
    meas tran t_ref_edge when v(in)=$&threshold rise=last from=$&t_from to=$&t_ctl_rise
    let delay = t_ctl_rise - t_ref_edge
    if delay < case_delay_min
      let case_delay_min = delay
    end
    if delay > case_delay_max
      let case_delay_max = delay
    end

    * period and duty
    let t_ctl_fall = -1
    meas tran t_ctl_fall when v(clk_ctl)=$&threshold fall=1 from=$&t_ctl_rise
    let t_from = t_ctl_rise + period_now
    let t_ctl_next = -1
    meas tran t_ctl_next when v(clk_ctl)=$&threshold rise=1 from=$&t_from
    let duty = 100*(t_ctl_fall - t_ctl_rise)/(t_ctl_next - t_ctl_rise)
    if abs((t_ctl_next - t_ctl_rise)/period_now - 8) > 0.25
      let case_errors = case_errors + 1
    end
    if abs((t_ctl_fall - t_ctl_rise)/period_now - 4) > 0.25
      let case_errors = case_errors + 1
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end

    * load pulse in state 2 only
    let t_ld_rise = -1
    meas tran t_ld_rise when v(ld)=$&threshold rise=1 from=$&t_ctl_rise
    let t_ld_fall = -1
    meas tran t_ld_fall when v(ld)=$&threshold fall=1 from=$&t_ld_rise
    let t_ld_next = -1
    meas tran t_ld_next when v(ld)=$&threshold rise=1 from=$&t_ld_fall
    let pos_rise = (t_ld_rise - t_ref_edge)/period_now
    let pos_fall = (t_ld_fall - t_ref_edge)/period_now
    let pos_next = (t_ld_next - t_ref_edge)/period_now
    if pos_rise < 2 | pos_rise > 2.6
      let case_errors = case_errors + 1
    end
    if pos_fall < 3 | pos_fall > 3.6
      let case_errors = case_errors + 1
    end
    if pos_next < 10 | pos_next > 10.6
      let case_errors = case_errors + 1
    end

    * capture edge two reference cycles ahead, and the decision it must hold
    let t_from = t_ref_edge - 2.5*period_now
    let t_to = t_ref_edge - 1.5*period_now
    let t_capture = -1
    meas tran t_capture when v(in)=$&threshold rise=last from=$&t_from to=$&t_to
    let edge_index = floor((t_capture - t0)/period_now + 0.5)
    let phase = edge_index - 3*floor(edge_index/3)
    let want_early = 0
    let want_late = 0
    if phase = 0
      let want_early = 1
    end
    if phase = 1
      let want_late = 1
    end
    let t_from = t_capture + period_now/2
    let t_to = t_capture + 8*period_now
    meas tran early_q_min min v(early_q) from=$&t_from to=$&t_to
    meas tran early_q_max max v(early_q) from=$&t_from to=$&t_to
    meas tran late_q_min min v(late_q) from=$&t_from to=$&t_to
    meas tran late_q_max max v(late_q) from=$&t_from to=$&t_to
    let bad = 0
    if want_early = 1
      if early_q_min < 0.8*vsupply
        let bad = bad + 1
      end
    else
      if early_q_max > 0.2*vsupply
        let bad = bad + 1
      end
    end
    if want_late = 1
      if late_q_min < 0.8*vsupply
        let bad = bad + 1
      end
    else
      if late_q_max > 0.2*vsupply
        let bad = bad + 1
      end
    end
    if windows[icase] = 0
      let case_errors = case_errors + bad
    else
      let window_errors = window_errors + bad
    end

    * data window at the pins around the capture edge
    let t_from = t_capture - period_now
    let t_data_valid = -1
    meas tran t_data_valid when v(early)=$&threshold cross=last from=$&t_from to=$&t_capture
    let t_data_change = -1
    meas tran t_data_change when v(early)=$&threshold cross=1 from=$&t_capture
    if t_capture - t_data_valid < case_setup
      let case_setup = t_capture - t_data_valid
    end
    if t_data_change - t_capture < case_hold
      let case_hold = t_data_change - t_capture
    end

    * count a measurement that found no edge as an error
    let missing = (t_ctl_rise lt 0) + (t_ref_edge lt 0) + (t_ctl_fall lt 0) + (t_ctl_next lt 0)
    let missing = missing + (t_ld_rise lt 0) + (t_ld_fall lt 0) + (t_ld_next lt 0)
    let missing = missing + (t_capture lt 0) + (t_data_valid lt 0) + (t_data_change lt 0)
    let case_errors = case_errors + missing

    let t_from = t_ctl_rise + period_now
    let cycle = cycle + 1
  end

  * divider power over the checked cycles
  let t_from = tcheck
  let t_to = tcheck + ncycles*8*period_now
  meas tran divider_current avg i(Vdut) from=$&t_from to=$&t_to
  let power = -1e6*divider_current*vsupply
  if freqs[icase] = 800e6
    if windows[icase] = 0
      if state > 0
        let power_800 = power
      end
    end
  end

  let frequency_mhz = freqs[icase]/1e6
  let window = windows[icase]
  let case_delay_min_ps = case_delay_min*1e12
  let case_delay_max_ps = case_delay_max*1e12
  let case_setup_ps = case_setup*1e12
  let case_hold_ps = case_hold*1e12
  echo "case $&icase: $&frequency_mhz MHz, window $&window, start state $&state: clk_ctl delay $&case_delay_min_ps to $&case_delay_max_ps ps, setup $&case_setup_ps ps, hold $&case_hold_ps ps, power $&power uW, errors $&case_errors"

  let errors = errors + case_errors
  if case_delay_min < delay_min
    let delay_min = case_delay_min
  end
  if case_delay_max > delay_max
    let delay_max = case_delay_max
  end
  if windows[icase] = 0
    if case_setup < setup_min
      let setup_min = case_setup
    end
    if case_hold < hold_min
      let hold_min = case_hold
    end
  end
  let icase = icase + 1
end

let ctl_delay_min_ps = delay_min*1e12
let ctl_delay_max_ps = delay_max*1e12
let capture_setup_ps = setup_min*1e12
let capture_hold_ps = hold_min*1e12
echo "ctl_delay_min_ps = $&ctl_delay_min_ps"
echo "ctl_delay_max_ps = $&ctl_delay_max_ps"
echo "ctl_duty_min_pct = $&duty_min"
echo "ctl_duty_max_pct = $&duty_max"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "window_100ps_errors = $&window_errors"
echo "sequence_errors = $&errors"
echo "power_800_uw = $&power_800"
.endc

.end
