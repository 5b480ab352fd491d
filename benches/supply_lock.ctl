*ng_script supply lock search
* Vectors are lost at each new transient, so the search keeps its state in
* variables. lock_code is left at -1 when a probe finds no edge.

set lock_code = -1
set lock_fine = -1
set lock_path = 0
set best_error = 1
set coarse_now = $start_code
set coarse_before = -1
set probe_failed = 0

repeat 32
  * bisect the fine code, low below half a period and high above it
  set low = -1
  set high = 16
  set fine_now = 8
  repeat 6
    alterparam code = $coarse_now
    alterparam fine = $fine_now
    reset
    save v(clk) v(clk_smp)
    tran 2p 9n 0 10p

    * time the path, preset so that a failed meas counts as no path
    let half = supply / 2
    let target = period / 2
    let t_clk = -1
    let t_smp = -1
    meas tran t_clk when v(clk)=$&half rise=3
    if t_clk gt 0
      meas tran t_smp when v(clk_smp)=$&half rise=1 td=$&t_clk
    end
    if t_clk le 0 or t_smp le t_clk
      echo "supply: no rise of clk and clk_smp at code $coarse_now, fine $fine_now"
      set probe_failed = 1
      break
    end
    let path = t_smp - t_clk
    let path_ps = path * 1e12
    echo "supply: code $coarse_now, fine $fine_now, path $&path_ps ps"

    * keep the nearest probe
    let error = abs(path - target)
    if error lt $best_error
      set best_error = "$&error"
      set lock_code = $coarse_now
      set lock_fine = $fine_now
      set lock_path = "$&path"
    end

    * narrow the bracket
    let low = $low
    let high = $high
    if path lt target
      let low = $fine_now
    else
      let high = $fine_now
    end
    let fine_next = floor((low + high) / 2)
    set low = "$&low"
    set high = "$&high"
    set fine_now = "$&fine_next"
    if high - low le 1
      break
    end
  end
  if $probe_failed ne 0
    break
  end

  * move the coarse code by one where the fine range ends short of half a period
  if $low ge 0 and $high le 15
    break
  end
  let coarse_next = $coarse_now + 1
  if $low lt 0
    let coarse_next = $coarse_now - 1
  end
  if coarse_next lt 0 or coarse_next gt 31 or coarse_next eq $coarse_before
    echo "supply: half a period lies outside the fine range at every coarse code, so the nearest probe stands"
    break
  end
  set coarse_before = $coarse_now
  set coarse_now = "$&coarse_next"
end

if $probe_failed ne 0
  set lock_code = -1
  set lock_fine = -1
end
