*ng_script detector threshold search
* The first line makes ngspice run this file as commands on the current circuit.
* It reads the deck's parameter tdf (the fb source's delay), the vectors per
* and hold, and the variables base (fb less ref at tdf = 0), span (the first
* half-width searched), spanmax (the widest), res, tsearch (a probe's stop
* time) and readcycle (the ref edge whose decision is read), all in seconds
* but the last, and sets the variables early_th and late_th (seconds of fb
* after ref) and search_ok. Each probe is a new run with the fb phase held
* from the start, so the decision read follows readcycle - 1 cycles at the
* same phase.
* Early is asserted below its threshold and late above its own, so every probe
* narrows both brackets, and the next one goes to the middle of the wider one.
* A bracket's end stands on a probe once that probe has read the state of its
* output on that side; until then it is the span's edge. When both brackets
* have narrowed to res and an end still stands on the edge, the threshold may
* lie outside, so that end moves out to twice the span, up to spanmax, and the
* search goes on.
* Values that outlive a run are kept in variables, since each run makes a new
* current plot and the vectors of the last one are out of reach.

set elo = -$span
set ehi = $span
set llo = -$span
set lhi = $span
set probes = 0
set early_on = 0
set early_off = 0
set late_on = 0
set late_off = 0
set both_on = 0
set stuck = 0
set converged = 0
let more = 1

while more
  * aim at the middle of the wider bracket
  let wide_early = ($ehi - $elo) ge ($lhi - $llo)
  let target = wide_early*($elo + $ehi)/2 + (1 - wide_early)*($llo + $lhi)/2
  let td = target - $base
  set td = "$&td"
  alterparam tdf = $td
  reset
  tran 5p $tsearch

  * time both inputs in the read cycle and read the decisions
  * A failed meas keeps its old value, so preset each result to count as bad.
  let vh = 0.5*v(vdd)[0]
  let ref_t = -1
  let fb_t = -1
  let early_v = -1
  let late_v = -1
  meas tran ref_t when v(clkb)=vh rise=$readcycle
  let search_t = ref_t - per/4
  meas tran fb_t when v(clk_smp)=vh rise=1 from=$&search_t
  let sample_t = ref_t + per/2 + hold
  meas tran early_v find v(early) at=$&sample_t
  meas tran late_v find v(late) at=$&sample_t
  let probes = $probes + 1
  set probes = "$&probes"
  if (ref_t lt 0) or (fb_t lt 0) or (early_v lt -0.5) or (late_v lt -0.5)
    echo "pd: probe $probes found no edge or decision in cycle $readcycle"
    set stuck = 1
    break
  end
  let delta = fb_t - ref_t
  let base = delta - $td
  set base = "$&base"
  let early_bit = early_v gt vh
  let late_bit = late_v gt vh
  let delta_ps = delta*1e12
  echo "pd: probe $probes at $&delta_ps ps, early $&early_bit, late $&late_bit"

  * narrow each bracket that the probe falls in
  let widths = ($ehi - $elo) + ($lhi - $llo)
  let elo = $elo
  let ehi = $ehi
  let llo = $llo
  let lhi = $lhi
  if early_bit
    set early_on = 1
    if delta gt elo
      let elo = delta
    end
  else
    set early_off = 1
    if delta lt ehi
      let ehi = delta
    end
  end
  if late_bit
    set late_on = 1
    if delta lt lhi
      let lhi = delta
    end
  else
    set late_off = 1
    if delta gt llo
      let llo = delta
    end
  end
  if early_bit and late_bit
    set both_on = 1
  end
  set elo = "$&elo"
  set ehi = "$&ehi"
  set llo = "$&llo"
  set lhi = "$&lhi"

  * a probe that narrows neither bracket means the phase did not follow tdf
  if (ehi - elo) + (lhi - llo) ge widths
    set stuck = 1
  end
  let converged = (ehi - elo le $res) and (lhi - llo le $res)
  set converged = "$&converged"

  * an end that no probe has reached: widen the span on that side
  let unseen = ($early_on eq 0) or ($early_off eq 0) or ($late_on eq 0) or ($late_off eq 0)
  let nextspan = 2*$span
  let wider = converged and unseen and ($both_on eq 0) and ($stuck eq 0) and (nextspan le $spanmax*1.001)
  if wider
    echo "pd: a threshold may lie outside +-$span s, the search widens to twice that"
    set span = "$&nextspan"
    if $early_on eq 0
      set elo = -$span
    end
    if $early_off eq 0
      set ehi = $span
    end
    if $late_off eq 0
      set llo = -$span
    end
    if $late_on eq 0
      set lhi = $span
    end
    set converged = 0
  end
  let more = ($converged eq 0) and ($probes lt 40) and ($stuck eq 0)
end

let early_th = ($elo + $ehi)/2
let late_th = ($llo + $lhi)/2
let ok = $early_on and $early_off and $late_on and $late_off and ($both_on eq 0) and ($stuck eq 0)
let ok = ok and $converged
set early_th = "$&early_th"
set late_th = "$&late_th"
set search_ok = "$&ok"
if ok eq 0
  echo "pd: search failed (early seen on $early_on off $early_off, late seen on $late_on off $late_off, both at once $both_on, stuck $stuck, converged $converged, $probes probes, half-width $span s)"
end
