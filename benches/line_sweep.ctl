*ng_script line code sweep
* The first line makes ngspice run this file as commands on the current circuit.
* The line testbench sources it after the transient of each pass of its code
* sweep. It reads the variables pass (0 to 3), per, fine_code (-1 in the pass
* over the fine codes at coarse codes 0 and 1) and mhz, and the vectors vdd,
* tap0 to tap31 and clk_smp, and prints the sweep's figures after the last pass.

* start the worst figures on the first pass
if $pass = 0
  set rise_worst = 0
  set fall_worst = 0
  set rise_other = 0
  set fall_other = 0
  set peak_least = 1000
  set dip_least = 1000
  set duty_worst_800 = 0
  set duty_worst_500 = 0
  set low_0 = 0
  set high_0 = 0
  set low_1 = 0
  set high_1 = 0
  set sweep_void = 0
end

let per = $per
let slot = 2 * per
let t0 = 0.2e-9 + 2.35 * per
let tstop = t0 + 65 * per

* check the inputs, presetting each value because a failed let or meas keeps the old one
let void = $sweep_void
let vs = 0
let vs = v(vdd)[0]
let samples = 0
let samples = length(v(clk_smp))
if vs <= 0
  echo "line: the sweep has no supply vector"
  let void = 1
end
if samples < 2
  echo "line: the sweep has no clk_smp vector"
  let void = 1
end
let half = vs / 2
let lvl_lo = vs * 0.2
let lvl_hi = vs * 0.8

* time each tap from clk, one stage at a time
let dly_tap = vector(32) * 0
let t_ref = -1
meas tran t_ref when v(tap0)=$&half rise=2
if t_ref <= 0
  echo "line: tap0 does not rise twice in the sweep"
  let void = 1
end
let t_prev = t_ref
let k = 1
while k < 32
  let t_tap = -1
  meas tran t_tap when v(tap$&k)=$&half rise=1 td=$&t_prev
  if t_tap <= t_prev
    echo "line: tap$&k does not rise after the tap before it in the sweep"
    let void = 1
  end
  let dly_tap[$&k] = t_tap - t_ref
  let t_prev = t_tap
  let k = k + 1
end
set sweep_void = "$&void"

if void = 0

  * measure the second period of each code
  let dly = vector(32) * 0 - 1
  let dty = vector(32) * 0
  let rise_worst = $rise_worst
  let fall_worst = $fall_worst
  let rise_other = $rise_other
  let fall_other = $fall_other
  let peak_least = $peak_least
  let dip_least = $dip_least
  let j = 0
  while j < 32
    if $fine_code < 0
      let c = floor(j / 16)
      let f = j - 16 * c
    else
      let c = j
      let f = $fine_code
    end
    let ws = t0 + j * slot + per
    let we = ws + per
    meas tran v_top max v(clk_smp) from=$&ws to=$&we
    meas tran v_bot min v(clk_smp) from=$&ws to=$&we

    * take a crossing only where the waveform shows that it exists, so a runt
    * reads as a failed figure and no measure comes back empty
    let r50 = 0
    let f50 = 0
    let r20 = 0
    let r80 = 0
    let f20 = 0
    let f80 = 0
    let both = 0
    let rise_found = 0
    let fall_found = 0

    * start the search before the window, and before any edge in progress there,
    * because a measure misses a crossing in the first time step after its start
    let look = ws - per / 100
    meas tran v_look find v(clk_smp) at=$&look
    if v_look > lvl_lo
      if v_look < lvl_hi
        let look = look - per / 8
        meas tran v_look find v(clk_smp) at=$&look
      end
    end
    meas tran g_top max v(clk_smp) from=$&look to=$&tstop
    meas tran g_bot min v(clk_smp) from=$&look to=$&tstop
    if v_look < half
      if g_top > half
        meas tran r50 when v(clk_smp)=$&half rise=1 td=$&look
        let after = r50 + 1e-12
        meas tran g_bot min v(clk_smp) from=$&after to=$&tstop
        if g_bot < half
          meas tran f50 when v(clk_smp)=$&half fall=1 td=$&after
          let both = 1
        end
      end
    else
      if g_bot < half
        meas tran f50 when v(clk_smp)=$&half fall=1 td=$&look
        let after = f50 + 1e-12
        meas tran g_top max v(clk_smp) from=$&after to=$&tstop
        if g_top > half
          meas tran r50 when v(clk_smp)=$&half rise=1 td=$&after
          let both = 1
        end
      end
    end

    * find the 20 and 80% points on either side of each 50% crossing
    if both = 1
      let from = r50 - per / 2
      meas tran g_bot min v(clk_smp) from=$&from to=$&r50
      meas tran g_top max v(clk_smp) from=$&r50 to=$&tstop
      if g_bot < lvl_lo
        if g_top > lvl_hi
          meas tran r20 when v(clk_smp)=$&lvl_lo rise=1 td=$&from
          meas tran r80 when v(clk_smp)=$&lvl_hi rise=1 td=$&r50
          let rise_found = 1
        end
      end
      let from = f50 - per / 2
      meas tran g_top max v(clk_smp) from=$&from to=$&f50
      meas tran g_bot min v(clk_smp) from=$&f50 to=$&tstop
      if g_top > lvl_hi
        if g_bot < lvl_lo
          meas tran f80 when v(clk_smp)=$&lvl_hi fall=1 td=$&from
          meas tran f20 when v(clk_smp)=$&lvl_lo fall=1 td=$&f50
          let fall_found = 1
        end
      end
    end

    * judge a crossing missing from the window as a runt
    let runt = 1
    if both = 1
      if r50 <= we
        if f50 <= we
          let runt = 0
        end
      end
    end
    let rise = per
    let fall = per
    let err = per
    if runt = 0
      let high = f50 - r50
      if high < 0
        let high = high + per
      end
      let err = high - per / 2
      let dly[$&j] = dly_tap[$&c] + (r50 - t_ref - dly_tap[$&c]) - per * floor((r50 - t_ref - dly_tap[$&c]) / per)
      if rise_found = 1
        if r80 - r50 < per / 2
          let rise = r80 - r20
        end
      end
      if fall_found = 1
        if f20 - f50 < per / 2
          let fall = f20 - f80
        end
      end
    end
    let dty[$&j] = abs(err) / per * 100
    let peak = v_top / vs * 100
    let dip = (vs - v_bot) / vs * 100
    let delay_ps = dly[$&j] * 1e12
    let rise_ps = rise * 1e12
    let fall_ps = fall * 1e12
    let err_ps = err * 1e12
    echo "line: $mhz MHz coarse $&c fine $&f: delay $&delay_ps ps, rise $&rise_ps ps, fall $&fall_ps ps, duty error $&err_ps ps, peak $&peak %, dip $&dip % of the supply"
    if runt = 1
      echo "line: $mhz MHz coarse $&c fine $&f: clk_smp misses a crossing in its window"
    end

    * judge the edges at fine code 8, and keep the others for the log
    if $fine_code = 8
      if rise_ps > rise_worst
        let rise_worst = rise_ps
      end
      if fall_ps > fall_worst
        let fall_worst = fall_ps
      end
    else
      if rise_ps > rise_other
        let rise_other = rise_ps
      end
      if fall_ps > fall_other
        let fall_other = fall_ps
      end
    end
    if peak < peak_least
      let peak_least = peak
    end
    if dip < dip_least
      let dip_least = dip
    end
    let j = j + 1
  end
  set rise_worst = "$&rise_worst"
  set fall_worst = "$&fall_worst"
  set rise_other = "$&rise_other"
  set fall_other = "$&fall_other"
  set peak_least = "$&peak_least"
  set dip_least = "$&dip_least"

  * take the fine range at coarse 0 and 1 from the fine pass
  if $fine_code < 0
    let low_0 = dly[0] - dly[8]
    let high_0 = dly[15] - dly[8]
    let low_1 = dly[16] - dly[24]
    let high_1 = dly[31] - dly[24]
    set low_0 = "$&low_0"
    set high_0 = "$&high_0"
    set low_1 = "$&low_1"
    set high_1 = "$&high_1"
    let range_0_ps = (high_0 - low_0) * 1e12
    let range_1_ps = (high_1 - low_1) * 1e12
    echo "line: fine range at coarse 0 is $&range_0_ps ps, at coarse 1 $&range_1_ps ps"
  end

  * find the codes whose fine range meets half a period, and their worst duty error
  if $fine_code = 8
    let worst = 0
    let found = 0
    set codes = ""
    let c = 0
    while c < 32
      let low = $low_1
      let high = $high_1
      if c = 0
        let low = $low_0
        let high = $high_0
      end
      if dly[$&c] > 0
        if dly[$&c] + low <= per / 2
          if dly[$&c] + high >= per / 2
            let found = found + 1
            set codes = "$codes $&c"
            if dty[$&c] > worst
              let worst = dty[$&c]
            end
          end
        end
      end
      let c = c + 1
    end
    if found = 0
      echo "line: no coarse code locks at $mhz MHz"
      let worst = 100
    else
      echo "line: coarse codes that lock at $mhz MHz:$codes"
    end
    if $pass = 1
      set duty_worst_800 = "$&worst"
    else
      set duty_worst_500 = "$&worst"
    end
  end
end

* report the worst of every pass after the last one
if $pass = 3
  if $sweep_void = 0
    echo "line: slowest edges at fine code 15 and in the fine pass: rise $rise_other ps, fall $fall_other ps"
    let smp_rise_max_ps = $rise_worst
    let smp_fall_max_ps = $fall_worst
    let smp_duty_error_800_pct = $duty_worst_800
    let smp_duty_error_500_pct = $duty_worst_500
    let smp_duty_error_max_pct = smp_duty_error_800_pct
    if smp_duty_error_500_pct > smp_duty_error_max_pct
      let smp_duty_error_max_pct = smp_duty_error_500_pct
    end
    let smp_peak_min_pct = $peak_least
    let smp_dip_min_pct = $dip_least
    print smp_rise_max_ps smp_fall_max_ps smp_duty_error_800_pct smp_duty_error_500_pct smp_duty_error_max_pct
    print smp_peak_min_pct smp_dip_min_pct
  else
    echo "line: the sweep's inputs are missing or broken, so no sweep figure is reported"
  end
end
