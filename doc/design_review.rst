Design review
=============

The plan was reviewed twice by reading, before any simulation: once by three reviewers who had only the specification and the plan, and once more later, on the plan and the specification alone. A third review read the first closed loop on transistors (netlists, the loop bench's waveforms and figures) and the revised register port, clock-stop handling and relock plan. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A covering part that is not built yet is marked as such and stands in ``signoff/pending``.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Tap buffer, flat 32:1 mux, two-stage fine line and a three-stage buffer add up to 750 to 820 ps at the slow corner against 575 ps.
     - serious
     - Tap 0 is the receiver output, the mux has two levels, and exactly two inverting stages follow it, with nfet_01v8_lvt only there.
     - Row ``delay_min`` (``line`` bench, every corner): 488 ps at ss on the schematic in the CI run of commit daee80e.
   * - DR2
     - MIM unit loads grow at the slow corner while the stages slow down less, so the fine LSB and the phase error grow there.
     - serious
     - MOS-gate unit loads behind NMOS switches, dither taken as half the larger of one LSB and the dead zone.
     - Row ``fine_range`` and the ``line`` bench's ``fine_lsb_ps`` at every corner, row ``phase_error``.
   * - DR3
     - With ``clkb`` made by inverting ``clk``, a 53% duty cycle locks 37.5 ps late at 800 MHz.
     - serious
     - Two mirrored receiver halves, equally loaded.
     - Project row ``rx_half_period`` (``line`` bench, every corner).
   * - DR4
     - The TDC samples half a period plus its own clock path after the edge enters, so the coarse code came out about three steps long at 800 MHz FF.
     - serious
     - Offset reset value from the typical line bench, TDC clock driver made of line stages, two SAR retries in the lock budget.
     - Row ``lock`` on transistors at every corner (103, 98 and 103 cycles at tt, ss and ff, the ``loop`` bench's cold start in the CI run of commit daee80e), and project row ``offset_error`` (``steps`` bench, 500, 650 and 800 MHz at every corner). The offset's reset value is 9 taps, the reading the ``steps`` bench gives at tt and 800 MHz. Row ``lock_500`` is held on the fitted model (``model`` bench, 100 cycles at tt, ss and ff in the same run).
   * - DR5
     - Two lock rules gave relock counts 33% apart depending on where lock fell within an LSB.
     - serious
     - One rule: four consecutive alternating decisions, holds counted alike, and a step that repeats the sign of the step before counts as the first of a new run.
     - Logic bench cases ``lock_by_alternation_and_holds`` (equal counts), ``lock_at_fifth_decision`` and ``no_lock_same_sign``, and project rows ``relock_search`` and ``relock_steps`` of the ``loop`` bench with row ``relock_agreement``.
   * - DR6
     - ``ft`` acted at once while ``cg`` waited for the mux, so a carry sent one edge out a whole step early.
     - serious
     - Both codes retimed together in ``cosal_codereg`` on one edge.
     - Project rows ``step_edges`` and ``step_single_edge`` (``steps`` bench): carries and coarse steps in both directions at four ``ld`` phases and three frequencies, at every corner.
   * - DR7
     - Loss of lock during an override restarted the search and ended in ``cal_fail``.
     - serious
     - Override freezes the search and both counters.
     - Logic bench case ``override_release_tt_800mhz``: override 8 LSB off lock held for 100 controller cycles, then released, relock with no search.
   * - DR8
     - Multi-tap code jumps in override put runts on ``clk_smp``.
     - serious
     - Fields carried by a strobe toggle, codes walked one step a cycle, runts only while a search runs.
     - Logic bench: every case checks that the code outputs change by at most one step a cycle while lock or override is set. Project rows ``step_edges`` and ``step_pulse`` (``steps`` bench) hold the edges and the shortest pulse at ``clk_smp`` for coarse steps and carries.
   * - DR9
     - Release from override near 1.5 periods could lock on a harmonic.
     - serious
     - On release the TDC measures once and the search restarts if the code is more than two taps away.
     - Logic bench case ``harmonic_release_ss_800mhz`` (release near half a period plus one period relocks at half a period). The release check compares the TDC's estimate with the held codes and restarts beyond four taps (DR27).
   * - DR10
     - The transistor loop may not fit in CI's time.
     - serious
     - About 1,000 to 1,500 devices, one continuous run a corner, CPU time recorded.
     - ``loop`` bench prints ``cpu_s`` at every corner.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The detector's outputs were captured while they changed, at TT 800 MHz and SS 500 MHz.
     - minor
     - ``cosal_div8`` captures the decision on the rising edge of ``clk`` two reference cycles before ``clk_ctl`` rises.
     - ``cosal_div8`` block bench: a 100 ps window either side of the capture edge is captured (row ``div8_window``) at all four crossings of the Crossings record, on the netlists of commit 59b83c6. The runs at tt, ss and ff made when the divider was sized were not recorded. The flow's input constraint is not built yet.
   * - DR12
     - TDC reach at 500 MHz FF was one tap, and no transition was undefined.
     - minor
     - Span at least two taps past the sampling instant, and k is 32 when there is no transition.
     - Controller smoke bench (all-ones and all-zeros TDC words), and project row ``tdc_reach`` (``steps`` bench, taps past the first unreached one at 500 MHz, at least 2).
   * - DR13
     - The supply jitter margin was about 5 ps, not 14.
     - minor
     - Budget 24 ps, receiver delay under 200 ps.
     - Row ``supply_jitter`` (``supply`` bench, 20 mV at 10 MHz, 500 MHz, every corner), met with 24.3, 27.4 and 20.2 ps at tt, ss and ff in the CI run of commit daee80e. The receiver's share of 3.9 to 4.6 ps, over its 3 ps budget, comes from a run that was not recorded.
   * - DR14
     - Status readback stalls or returns a stale lock while the clock is absent.
     - minor
     - The register port never waits on ``clk_ctl``, and a clock-activity flag clears lock.
     - Logic bench case ``status_clock_absent``: a status read with ``clk_ctl`` stopped returns at once with lock 0.
   * - DR15
     - A self-clearing restart bit is lost when ``pclk`` is faster than ``clk_ctl``.
     - minor
     - Strobe toggles.
     - Logic bench cases ``restarts_pclk_4x_faster`` and ``restarts_pclk_4x_slower``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - Retiming on the fine stage's output plus a flip-flop and a Gray decoder changed the tap selects about 985 ps after the selected tap rose at SS 550 MHz, while the next tap was still high, so a carry in lock put a runt on the sampler clock.
     - serious
     - The code register decodes first and retimes the one-hot selects on the falling edge of the mux output, with no fine stage or decoder in that path.
     - Project rows ``step_edges``, ``step_pulse`` and ``step_single_edge`` (``steps`` bench, carries in both directions at four ``ld`` phases, at 500, 650 and 800 MHz, at every corner). In the CI run of commit daee80e no edge is missing or extra at any corner, and an edge between the old and new delay lies 1.23, 3.38 and 0.86 ps from both at tt, ss and ff. The ss figure is over its 3 ps limit and stands in the pending list.
   * - DR17
     - Two register loads written while ``clk_ctl`` is stopped toggle the strobe twice, so neither reaches the controller.
     - serious
     - An acknowledge toggle, a held snapshot and a second load for a write made meanwhile.
     - Logic bench cases ``two_writes_clock_stopped`` and ``two_writes_10ns_apart`` (``clk_ctl`` at 62.5 MHz, ``pclk`` at 200 MHz).
   * - DR18
     - After the clock stops and resumes at another frequency, lock reads 1 at once with the old delay.
     - serious
     - A detected clock stop clears the controller's lock and forces a new search when ``clk_ctl`` returns.
     - Logic bench case ``clock_stop_800_to_500mhz``, reading lock every ``pclk`` cycle across the return.
   * - DR19
     - The codes crossed into the ``rclk`` domain with no timing window, so a carry could be captured in two parts one reference cycle apart.
     - serious
     - ``cosal_div8`` drives ``ld`` for one reference cycle two cycles after ``clk_ctl`` rises, and ``cosal_codereg`` captures only in the ``rclk`` low phase that a latch-based clock gate passes during ``ld``.
     - ``cosal_codereg`` block bench and ``cosal_div8`` block bench (one ``ld`` pulse a controller cycle, in state 2), and project row ``step_single_edge`` (``steps`` bench). The codes must be settled before ``ld`` rises and held for a reference cycle after it falls, because the bank may still capture in the ``rclk`` low phase that follows. A first form of the bench, with ``ld`` rising half a period after the change and the next change 0.75 of a period after ``ld`` fell, saw a carry at the latest ``ld`` phase land in parts at tt and 800 MHz. The bench now gives the codes a period before ``ld`` and 1.25 periods after it, and the controller gives them two and five.
   * - DR20
     - Lock stays set through an override, so a relock count taken from the release can be zero in both model and transistors.
     - serious
     - Clear lock when an override starts, count relock to the next rising edge of lock, and fail the count if lock was not low at the release.
     - The ``loop`` bench's relock run on transistors and its model replay: the count fails if lock was not low at the release or never rises. Logic bench case ``override_release_tt_800mhz``.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - At coarse code 0 the selected mux switch hung the mux tree on ``clk`` and delayed its rise by about 40 ps at ss, so the TDC, the divider and the phase reference moved with the code, and the static phase error read 46.8 ps at ss, 800 MHz (CI run of commit bc84985).
     - serious
     - The mux's tap 0 (``mux0``) has its own output stage in ``cosal_rx``, carrying a copy of the load on ``clk``, with a mirrored dummy on the ``clkb`` half.
     - Project rows ``rx_clk_move`` and ``rx_half_period_code0`` (``line`` bench), row ``phase_error`` (``loop`` bench) at every corner.
   * - DR22
     - The receiver stopped at ss with -40 C and at 1.2 V common mode, because its stacked complementary pairs ran out of headroom.
     - serious
     - Rail-sourced NMOS and PMOS pseudo-differential pairs with mirror loads, summed on one node, and a buffer that gives both halves the same load.
     - Project rows ``rx_half_period_input``, ``rx_clk_move_input`` and ``delay_min_input`` (common mode 0.6 and 1.2 V, 200 and 400 mV a side, every corner), and ``rx_half_period_cold``, ``rx_clk_move_cold`` and ``delay_min_cold`` (ss, -40 C).
   * - DR23
     - The clock-activity detector sampled a ``clk_ctl`` toggle that aliases with a ``pclk`` from the same source, so it restarted a running loop.
     - serious
     - The detector follows bit 3 of a ``clk_ctl`` counter, with a time-out of 32 ``pclk`` cycles.
     - Logic bench cases ``pclk_25mhz_same_source`` and ``pclk_50mhz_same_source``.
   * - DR24
     - After the clock returned, lock read high at the old delay, and an override written during the stop landed after a search.
     - serious
     - Lock stays masked until a status snapshot echoes the acknowledge of the restart load, and the held restart is merged with fields written during the stop, with ``ovr_en`` winning.
     - Logic bench case ``clock_stop_override_written`` (lock read every ``pclk`` cycle across the return), and the controller smoke bench's clock-stop cases.
   * - DR25
     - A reset of one domain alone left the handshake depending on the parity of past writes.
     - serious
     - Either reset clears both ends of both handshakes and forces a full load, with busy set and lock masked until it is acknowledged.
     - Logic bench cases ``rst_n_reset_*`` and ``presetn_reset_*`` (odd and even writes, in and out of override).
   * - DR26
     - The transistor relock run could not finish within 30 minutes of CPU a corner.
     - serious
     - The relock run starts in override at the model's lock code plus or minus 8 fine LSB (code register preset through ``init``, controller preset by the bench's ``d_cosim`` wrapper), is released through the register port at once, stops four controller cycles after lock, and runs beside the cold start.
     - The ``loop`` bench's ``cpu_s`` and ``relock_cpu_s`` at every corner, and project row ``relock_distance`` (6 to 10 LSB).
   * - DR27
     - The relock figure could not tell tracking from a restarted search, and the two-tap release window was too tight for a legal 8 LSB release.
     - serious
     - The release check compares the TDC's estimate with the held coarse code plus the fine code's coarse equivalent and restarts only beyond four taps; relock counts from the ``clk_ctl`` edge at which the controller applies the release.
     - Project rows ``relock_search`` and ``relock_steps`` (``loop`` bench, path printed for transistors and model), logic bench cases ``override_release_tt_800mhz`` and ``harmonic_release_ss_800mhz``.
   * - DR28
     - With a 52 ps step and a 7.3 ps LSB at ff, a carry leaves under 1 ps of move, so an uneven LSB could make a carry move the wrong way.
     - minor
     - None in the design. The carry value is one register for every corner.
     - The ``steps`` bench prints each carry's move at every corner. Before the fine stage's NMOS was strengthened, a carry down moved 1.2 to 6.5 ps the wrong way at tt and ff. With the CI run of commit 94c99d5 no carry moves the wrong way at any corner (``wrong_way_moves`` 0 at tt, ss and ff).


Review of the register port, model and corners
----------------------------------------------

The landed register port, logic bench, fitted model, relock comparison, steps and supply benches and crossings were read side by side, and the logic cases were run in Icarus on copies of the project's testbench. A later reading of the revised plan added DR40 to DR44. The rows that concern the sampling phase at ``clk_smp`` (DR29 to DR32, DR41 and DR42) now have benches and rows. Several of those rows are still unmet and stand in ``signoff/pending`` with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - At ss and 800 MHz the fall at ``clk_smp`` takes 210 to 240 ps and lands about 107 ps later than the rise through the fine and output stages, so the high time runs from 628 to 669 ps with the code.
     - serious
     - The output stage has a 28 um PMOS and an 8 um regular-threshold NMOS, and the fine stage a 3 um low-threshold NMOS and 1 um switch PMOS, so both edges fit 150 ps at the lock codes at every corner. The self-biased receiver's buffer PMOS is 2 um, so that ``clk`` brings enough high time into the line (``doc/failures/sampler-duty-receiver.md``). With the receiver's wider pairs the duty error at the lock codes is 4.4% at tt and 4.9% at ss, but 14.4% at ss with -40 C, because each coarse stage takes 6 to 11 ps of high time and the fine and output stages can give it back only by breaking the edge budget or the fine range (``doc/failures/sampler-edges.md``). The cold row and the edge rows at the runt codes are pending.
     - Rows ``smp_rise``, ``smp_fall`` and ``smp_duty`` and their cold copies, from the line bench's code sweep, and the loop's ``fall_error_ps``.
   * - DR30
     - The line and supply benches load ``clkb`` without two of the TDC's devices gated by it, about 2 fF of 42 fF.
     - minor
     - The line, supply, detector and receiver benches copy the TDC's whole clock load (the enabled gate with its drivers and the gate latch), and ``cosal_analog`` balances it on ``clk`` (``XMbalance_tdc_p``, ``XMbalance_tdc_n``). 2 fF on ``clkb`` still moves its rise by 2.2 ps at tt, so the balance must match the load closely.
     - Row ``rx_half_period_loop`` (loop bench), and the line bench's ``rx_half_period*`` rows.
   * - DR31
     - The receiver's mismatch is never simulated, and a Pelgrom estimate puts its 3-sigma skew at 6 to 12 ps at 200 mV a side.
     - serious
     - The ``rx`` bench with 30 samples. The pairs and mirrors are four times as wide, which takes the 3-sigma skew at 200 mV a side from 60.8 to 19.6 ps at tt and from 231 to 45.3 ps at ss with -40 C (CI run of commit 3ee5146), at 1.7 mW more at tt. Still unmet, and pending: the pseudo-differential receiver needs a low-offset input stage or a skew trim (``doc/failures/receiver-mismatch.md``).
     - Rows ``rx_skew`` and ``rx_skew_cold``, and the static phase error budget in the README.
   * - DR32
     - The detector is benched with edges that the loop never gives it, and its offset depends on the slopes (-7.8 ps nominal at ss with -40 C).
     - serious
     - Each detector input passes three inverters, alike for both, whose first stage is fast against the input edge. The ``pd`` bench takes ``ref`` from a receiver with the ``clkb`` load and ``fb`` from the fine and output stages into the sampler load. The nominal offset is within 1 ps at every corner and at ss with -40 C, against 3.6 to 8.5 ps for the old input stage on the same bench (``doc/failures/detector-inputs.md``).
     - Row ``pd_window_cold`` (12.4 ps of 15 at ss with -40 C, CI run of commit 3ee5146), and ``ref_edge_ps``, ``fb_edge_ps`` and ``fb_fall_ps`` of the ``pd`` bench. With the merged receiver the 3-sigma offset and dead zone at ss read 9.2 and 4.0 ps.
   * - DR33
     - The ``steps`` bench judged picosecond figures with a 10 ps time step, 125 steps a cycle at 800 MHz.
     - minor
     - 200 or more steps a cycle at every frequency (a largest step of 5 ps at 500, 650 and 800 MHz), and a window with no load at the end of every deck whose edge-to-edge spread is the bench's own floor. The moves are judged as measured.
     - Project row ``step_floor`` (``steps.step_floor_ps``, 0.3 ps): 0.003, 0.013 and 0.001 ps at tt, ss and ff in the ``signoff sim`` runs of the merged code register. Row ``step_single_edge`` at ss read 3.66 ps at the finer step, against 3.38 ps at 10 ps (pending).
   * - DR34
     - At ss and 800 MHz, with ``ld`` rising about 157 ps ahead of ``rclk``, the code register's ``ld`` sample did not regenerate, capture settled after the fall of ``rclk`` and the select change ran into the old tap's rise.
     - serious
     - The ``ld`` sample latch closes on its own sample clock taken from ``rclk`` and regenerates through a clocked feedback inverter, and a buffer drives the capture gate.
     - Project row ``late_captures`` (``steps`` bench): at ss a sweep of ``ld`` over one period at 800 MHz and then steps of 5 ps or less around the window, and at every corner the capture of each load at four ``ld`` phases and three frequencies. In the CI run of commit 75dc587 it read 0 at tt, ss and ff, with the least margin before the fall of ``rclk`` 321.9 ps (loads), 185.7 ps (sweep) and 420.5 ps (loads). The CI run of commit 6b5dcac, which swept at every corner, read 0 with 266.8, 185.7 and 402.1 ps.
   * - DR35
     - A controller reset held past the port's, or a clock that starts after both resets, ran a second search, because the port timed out on a clock that had not yet run and sent a restart with the forced load. Lock came at 186 to 276 reference cycles, and at 800 MHz it rose, fell and rose again.
     - serious
     - The port sees the controller's reset through a synchroniser on ``pclk`` and queues no restart for a clock that has not run since that reset. A stop after the clock has run still restarts.
     - Logic bench cases ``presetn_first_*`` and ``clock_late_*`` at ``pclk`` of 25, 100 and 200 MHz (one search, one rise of lock that stays high, lock within 256 reference cycles of the later of the ``rst_n`` release and the first clock edge).
   * - DR36
     - After a controller reset alone the first search started from the reading less the reset offset, so a part that needed a written offset ended in ``cal_fail``.
     - serious
     - The search starts at once, and the controller searches once more when the first load after its reset brings another offset or carry.
     - Logic bench case ``written_offset_rst_n_reset_tt_800mhz`` (a plant whose TDC reads 5 taps long, at ``pclk`` of 25, 100 and 200 MHz), and the cold starts of the ``model`` and ``loop`` benches, where the port is held in reset.
   * - DR37
     - After an override write the port's lock read 1 for up to 19 ``pclk`` cycles while the codes walked off lock.
     - serious
     - An override write clears lock on the next ``pclk`` edge, and lock stays masked while a write waits for its load, so a quick on-then-off override reads 0 until the relock.
     - Logic bench cases ``override_lock_masked_tt_500mhz`` and ``override_on_off_lock_masked_tt_500mhz`` (lock read every ``pclk`` cycle after the write).
   * - DR38
     - A release 28 to 32 eighths of a tap away tripped the run limit and counted a loss of lock that was never declared.
     - moderate
     - The run limit of 32 same-sign steps, and the loss count, act only while lock is set.
     - Logic bench cases ``release_32_eighths_*`` (tracks) and ``release_33_eighths_*`` (searches) with each corner's plant, ``lost_count`` unchanged in both.
   * - DR39
     - Logic cases that could not fail: no lock pattern with a repeated step, a clock-absent status read that could not take too long, a reset test that never left the search, and a plant coder copied from the controller.
     - testbench
     - Lock patterns that must lock at exactly the fifth decision and must never lock, a status read timed against ``pclk``, a reset test through tracking and override, a plant coder written from the TDC's bits, waits scaled with the ``pclk`` period, and the whole bench at ``pclk`` of 25, 100 and 200 MHz. The fifth-decision case found that a repeated step reset the count of alternating decisions to 0 instead of 1, which is mended.
     - Section "Logic cases shown to fail" below.
   * - DR40
     - A controller that waited for the port's first load after its reset would never search in the ``d_cosim`` wrappers, whose port is held in reset.
     - serious
     - The search starts at once and restarts once if the first load brings another offset or carry (DR36).
     - The cold starts of the ``model`` and ``loop`` benches, and case ``written_offset_rst_n_reset_tt_800mhz`` counted from the load's arrival.
   * - DR41
     - A reference slowed to match ``clk_smp`` moves the lock point by its added delay.
     - serious
     - No matching load on ``clkb``. Both detector inputs pass the same fast inverter chain, so the decision follows the mid-supply crossings within 1 ps, and the balance copy on ``clk`` follows its input inverter.
     - Rows ``phase_error`` at ss, ``rx_half_period_loop`` and ``pd_offset_budget``.
   * - DR42
     - The duty fix meets dead ends already recorded, and a pulse at ``clk_smp`` that never crosses mid-supply voids a whole run.
     - serious
     - The line bench's code sweep measures the swing at every coarse and fine code, and a missing crossing fails its figure without voiding the run. The ``steps`` bench runs at every corner in CI.
     - Rows ``smp_peak`` and ``smp_dip`` and their cold copies. ``smp_peak`` fails at 800 MHz at ss from coarse code 20 and at ss with -40 C from coarse code 19, and is pending. The ``late_captures`` sweep of the ``steps`` bench (DR34) finds the window within its own run at ss.
   * - DR43
     - The time step and the CPU budget disagreed, and the loop runs and ``steps`` bench alone took 13,500 s.
     - minor
     - 200 or more steps a cycle in the ``steps`` bench with its own floor row, the CPU time of each bench recorded, and the total printed by ``.ci/run``. The transistor loop was run at 10 ps at every corner and not taken, because the phase error at ff moved by 0.68 ps. It now runs at 200 steps a cycle (6.25 ps), within 0.38 ps and the same relock path at every corner. The ``model`` and ``loop`` benches shared their block runs for a time, which DR48 undid, and the ``ld`` sweep runs at ss only. The detector fault now fails a nominal row. The total was 32,900 s in the CI run of commit 75dc587, still over 13,000 s (pending).
     - Row ``step_floor``, the notes on the loop's time step and on CI time, and the total CPU line of ``.ci/run``.
   * - DR44
     - Some logic cases could not be judged as written: lock counted from a first clock edge that comes before ``rst_n``, and a release exactly four taps away that sits on both the window and the run limit.
     - testbench
     - Lock is counted from the later of the ``rst_n`` release and the first clock edge, and the release cases are defined by the distance the controller computes (32 eighths tracks, 33 searches).
     - The logic bench cases of DR35 and DR38.

Review of the sampling phase
----------------------------

The landed sampling-phase work was read and run on a clean clone. It left the receiver's skew between ``clk`` and ``clkb`` deciding both the static phase error and the power, and four findings were added (DR45 to DR48). The runs of the new receiver added three more (DR49 to DR51).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR45
     - The pseudo-differential receiver halves have no tail current, so each half's delay follows its own current and a current mismatch becomes skew in proportion to the receiver's delay. 3 sigma of 30 samples read 26.0 ps at ss and 45.3 ps at ss with -40 C (200 mV a side) against 4 ps, and the static phase error budget at ss read 32.5 ps against 25.
     - serious
     - One self-biased complementary amplifier with two identical self-biased converters, inputs swapped. Its inputs are AC coupled through MIM capacitors and biased from the amplifier's own output common mode, because a DC-coupled amplifier of this kind carries no current at 1.2 V common mode at ss with -40 C, and a second coupling blocks the amplifier's own offset ahead of the converters (``doc/failures/receiver-headroom.md``, ``doc/failures/receiver-mismatch.md``). The skew halved, to 10.5, 15.0 and 7.0 ps at 3 sigma at tt, ss and ff and 22.9 ps at ss with -40 C (30 samples on commit 2abcb6c), and 10.7, 15.8, 6.6 and 21.1 ps on the final netlists (CI run of commit 7b6758f), still over 4 ps. The converters' offsets over the amplifier's output slope set most of it.
     - Rows ``rx_skew`` and ``rx_skew_cold``. Both pending after three topologies, with their best figures. The static phase error budget at ss closes with it (README, "Static phase error budget at ss").
   * - DR46
     - The widened pairs drew 2.76 mW at tt and up to 7.27 mW at 1.2 V common mode, which left the analog power at 7.32 mW of the 8 mW row before the controller.
     - serious
     - The tail currents are set by the circuit and the AC coupling makes them independent of the input common mode. The receiver draws 1.53 mW at tt with the nominal input and 1.53 to 1.68 mW over the input range (CI run of commit 7b6758f), down from 2.76 and 7.27 mW. About 0.4 mW of it drives the chip's loads, so the plan's 0.8 mW leaves the amplifier and converters too little for the skew row.
     - Row ``rx_power`` (0.8 mW at tt, nominal input), the power printed by the ``rx`` bench at every input point, and row ``power``. ``rx_power`` is pending after the same three topologies. The start after power-up and after a clock stop is held by rows ``rx_start`` and ``rx_return`` (20 ns) at every corner and at ss with -40 C.
   * - DR47
     - At ss and 800 MHz a carry down from (2, 0) to (1, 7) moves the first edge 16.8 ps and ``step_single_edge`` reads 7.72 ps against 3 ps, and ``relock_steps`` reads 3 against 1. Both were put down to the fine stage settling from the pulse before.
     - serious
     - Single loads on the ``steps`` netlist show the fine stage adds 0.15 ps to the worst first edge. The error lies at the multiplexer output, where the new select is still turning on as the new tap rises. The fine stage does not settle at its upper codes (6 ps early at code 8 after a step down), but each of three fine-stage designs that settle it made the row worse, so none was adopted (``doc/failures/fine-stage-settling.md``). The fix needs the code register to switch the selects about 70 ps earlier at ss. The model now fits its fine table at 800 MHz for the 800 MHz loops, with the real TDC and code register in the fit's deck, and its lock and replay runs step at 0.25 ps (``doc/failures/relock-steps-ss.md``).
     - Rows ``step_single_edge``, still pending at ss, and ``relock_steps``, met at every corner in the CI run of commit 7b6758f (``doc/failures/relock-steps-ss.md``).
   * - DR48
     - The ``model`` and ``loop`` benches read each other's block runs through a file lock, so one bench's figure could come from another bench's run.
     - minor
     - Each bench runs its own block decks in its own folder, with no cache and no lock. CI's CPU time grows by the repeated fits.
     - CI's wall time and total CPU, printed by ``.ci/run``.
   * - DR49
     - With the self-biased receiver (buffer PMOS 3 um) the duty error at ``clk_smp`` at the codes that lock read 7.34, 7.41 and 5.15% at tt, ss and ff against 5%, a short high time. A narrower buffer PMOS gives the high time back, but at 2 um the fine range at ss fell to 1.192 coarse steps against 1.2, because whatever lengthens the high time ahead of the fine stage shortens the low phase in which the fine stage recharges its output and loads.
     - serious
     - Receiver buffer PMOS 2 um, output-stage NMOS 8 um (a higher trip point and less gate on the fine stage's output) and fine-stage switch PMOS 1 um (the loads follow the output's rise, which gives the range back). Fourteen combinations were run (``doc/failures/sampler-duty-receiver.md``). The CI run of commit 8a6ccfa reads a duty error of 3.92, 3.78 and 2.46% and a fine range of 1.50, 1.29 and 1.55 steps at tt, ss and ff.
     - Rows ``smp_duty`` and ``fine_range`` (line bench and its code sweep). The fall at the codes that lock is 142 ps at ss, under the 150 ps of ``smp_fall``, whose ss figure is pending for the runts of the long codes.
   * - DR50
     - The same CI run read the detector's cold window at 15.49 ps against 15 ps and the goal for its offset plus dead zone at 17.39 ps against 15 ps. ``clkb`` from the self-biased receiver rises faster than before, and the detector's input inverter trips at 0.40 to 0.44 of the supply, so the slow ``fb`` edge against the fast ``ref`` edge reads as offset, -3.90 ps at ss and -5.47 ps at ss with -40 C.
     - serious
     - The input inverter's low-threshold PMOS is 1.26 um instead of 0.42 um, in the detector and in every copy of its input on ``clk``, ``clkb``, ``clk_smp`` and ``mux0``. 30 samples read the cold window at 13.15 ps and the goal's sum at 14.65 ps at ss; 2.0 um gives 12.67 and 14.23 ps but takes the supply jitter at ss to 29.97 ps of 30 (``doc/failures/detector-inputs.md``).
     - Rows ``pd_window_cold``, ``pd_offset``, ``pd_deadzone`` and ``pd_offset_budget``, and the goal ``pd_offset_plus_deadzone_ps``.
   * - DR51
     - The ``steps`` bench read one late capture at ss: the ld sweep's point at phase 0 raised ``ld`` before the second rise of ``rclk``, while the self-biased receiver's coupling still settled, and the code register saw no load.
     - minor
     - The sweep deck changes the codes two periods later, so that every ``ld`` comes after the start (``doc/failures/steps-sweep-start.md``). The fault was the bench's; ``ld`` comes many controller cycles after the clock starts.
     - Row ``late_captures``.

Drawn detector
--------------

The detector was drawn in Magic, extracted (capacitance only) and put back into every bench. Extraction moved its offset at ss by more than any mismatch did, which added DR52 to DR54.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR52
     - The first drawn detector read a nominal offset of -8.72 ps at ss against -2.26 ps for its schematic, and drew 452 uW instead of 282 uW at tt. At 800 MHz at ss the latch node that had won the previous cycle was still recharging when the next edge came (1.47 to 1.58 V against 1.72 V), because its 0.6 or 0.7 um reset PMOS charged about 10 fF of gate and wire, so each decision started from the last one.
     - serious
     - Reset PMOS 1.2 um on both sides of each latch, with the dead zone's skew kept in the cross-coupled pair (0.7 and 0.6 um). The cross-coupling tracks lie in an order that keeps each node's neighbours equal to its mirror image's and the two nodes of one latch apart, and the track from the latch to the output stage runs away from the ``d`` track (``doc/failures/detector-layout.md``). The nominal offset at ss reads -4.52 ps on the extracted detector (CI run of commit 33c4a98; the -8.72 and -2.26 ps above are ``signoff sim`` nominal runs of the first drawn cell and its schematic).
     - Rows ``pd_window`` and ``pd_window_corners`` (``signoff/cosal_pd.toml``), ``pd_offset``, ``pd_deadzone``, ``pd_offset_budget``, the goal ``pd_offset_plus_deadzone_ps``, and ``pd_window_cold``, which reads 16.24 ps at ss with -40 C against 15 ps and is pending with six recorded attempts.
   * - DR53
     - The locked row ``pd_window`` runs its 30 samples at tt alone, where the detector has the most margin (6.5 ps against 15 ps), so a layout fault that moves the offset at ss would pass it. A detour of 40 um on the ``fb`` input beside its own first two inverters read 10.40 ps at tt and 16.52 ps at ss (``signoff sim`` with 30 samples on a copy of the tree before the last reordering of the tracks, extracted); the planted fault reads 16.34 ps at ss in the CI run of commit 33c4a98.
     - minor
     - A project row, ``pd_window_corners``, holds the same figure and statistic at tt, ss and ff. The planted fault ``pd_layout_detour`` was aimed at it and now at the nominal row ``pd_offset_budget_drawn`` (DR63); ``pd_window_corners`` itself moved to ``signoff/cosal.toml``, where it shares the runs of ``pd_offset``. With capacitance-only extraction a detour shows only as its capacitance and coupling, so a straight run of metal to the port would barely move the offset; the planted detour couples to the input's own inverter outputs.
     - Row ``pd_window_corners``, and fault ``pd_layout_detour`` (row ``pd_offset_budget_drawn``).
   * - DR54
     - The fault ``pd_one_sided_skew`` added a gate capacitor to the schematic alone. With the detector drawn, the benches simulate the extraction, so a schematic-only change would fail LVS instead of moving the offset.
     - minor
     - The patch adds two PMOS gate capacitors on ``ref_n`` to the schematic and to the layout script alike, and the fault redraws the layout before the run.
     - Fault ``pd_one_sided_skew`` (row ``pd_offset_budget``).

Static phase error, supply and CI time
--------------------------------------

A review of the landed receiver, drawn detector, flow and noise budget recomputed the static phase error budget, the supply bench's code and the CI time, and added DR56 to DR58, DR62 and DR63. The receiver's stop response (DR55, DR61, DR65) and the controller's power (DR59, DR60, DR64) are not yet covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR56
     - The hand budget of the static phase error at ss took one nominal loop run's 3.0 ps for the loop and put the detector's mean inside the root sum of squares. With half a fine LSB of bang-bang residue (4.4 ps at ss) and the means added linearly it reads 26.5 ps at 200 mV a side, against 25 ps, and the binding row was judged on a nominal run only.
     - serious
     - The ``phase`` bench measures each of 30 mismatch samples at its own balance point, the worse of the two codes on either side, with the receiver, the path and the extracted detector together. The hand budget is gone from the README.
     - Rows ``static_error`` (ss, 22.58 ps at 3 sigma, met) and ``static_error_cold`` (ss with -40 C, 25.22 ps, pending), from ``signoff sim signoff/cosal.toml phase --corner ss -j 2`` on the tree of commit 9700cb4, and the same figures in the CI run of commit 6b90dfd.
   * - DR57
     - The supply bench ran at fine code 8 of the coarse code nearest half a period, up to 50 ps of path away from the loop's lock code, and never at ss with -40 C, where the kit's cells are most supply-sensitive.
     - serious
     - The bench finds the 500 MHz lock code itself, coarse and fine, and a project row holds the jitter at ss with -40 C. ``supply`` is one of the crossing benches.
     - Rows ``supply_jitter`` (25.9, 28.8 and 20.8 ps at tt, ss and ff at codes (8, 11), (4, 14) and (13, 10)) and ``supply_jitter_cold`` (48.2 ps at (4, 11), pending; the receiver's own share 16.4 ps), from ``signoff sim signoff/cosal.toml supply`` at each corner on the tree of commit 9700cb4, and the same figures in the CI run of commit 6b90dfd.
   * - DR58
     - The crossing record was on netlists older than the self-biased receiver, the regenerating ``ld`` latch and the detector's inputs, and every code-register row at ss with -40 C and at ff hot and low read "no value", because the bench ran into the default 30-minute bound.
     - moderate
     - ``make crossings`` runs on the current netlists with the supply bench added and a 90-minute bound on the code register's bench.
     - ``doc/crossings.md``, regenerated from that run.
   * - DR62
     - A capacitor beside the sampler load can only delay ``clk_smp``, so about half the samples' balance points were out of reach of a bench that trims with one.
     - moderate
     - The ``phase`` bench moves the fine code, and the coarse code at the fine code's ends, through copies of the code register's output stages, and adds no element to the path.
     - Rows ``static_error`` and ``static_error_cold``.
   * - DR63
     - Of the levers first named for CI time, only re-aiming faults cut CPU, and ``fine_polarity`` must keep a row of the model. Its rerun of ``lock_500`` at every corner also repeated the fit and the noise estimate three times.
     - moderate
     - ``fine_polarity`` is aimed at ``lock_500_typical``, the same figure at tt alone, so it reruns the model bench once. The noise estimate stays in the ``model`` bench, because the locked row ``random_jitter`` reads ``model.rj_ps``. ``pd_layout_detour`` is aimed at a nominal offset row of the drawn detector in place of 30 samples at three corners. The CPU bound is set against the same machine's run before the change, in ``doc/ci-time.md``.
     - Faults ``fine_polarity`` (292 cycles at tt against 256, caught) and ``pd_layout_detour`` (caught at ss), and the CI run of commit 6b90dfd: 70 minutes and 30,497 s of CPU, against 158 minutes and 44,549 s for commit 2ebae84 on the same machine (``doc/ci-time.md``).
   * - DR66
     - Detector decisions read two cycles after start hid the settled dead zone (1.85 ps at ss).
     - serious
     - Decisions read after five held cycles; latch NMOS 4 um, ``fb`` input PMOS 0.6 um.
     - Row ``pd_window_120``, ``doc/failures/detector-settling.md``.
   * - DR67
     - Fine range judged at coarse code 1 and 400 mV only; coarse code 0 with 200 mV read 1.17 steps at ss.
     - moderate
     - Load transmission-gate PMOS 1.5 um, so the loads recharge in the short low phase.
     - Row ``fine_range_input``, ``doc/failures/fine-range-input.md``.

Logic cases shown to fail
-------------------------

Each logic case added or changed for the register port, reset, override and release findings was run once where it must fail: on the controller of commit 84ff932, or on a small mutation of the mended controller. The lines below are what the logic bench printed in those runs (RTL around the model's plant, Icarus). A case name carries the ``pclk`` frequency of its pass (``_pclk25mhz``, ``_pclk100mhz``, ``_pclk200mhz``). Every case passes on the mended controller. The mutations were scratch copies and are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Case
     - Shown to fail on
     - Line printed
   * - ``presetn_first_ff_580mhz``, ``presetn_first_tt_800mhz``
     - 84ff932
     - ``lock fell 8 controller cycles after it rose`` (ff, 25 MHz), ``lock fell 12 controller cycles after it rose`` (tt, 25 MHz), ``2 searches`` (ff at 100 MHz, both at 200 MHz), ``lock fell 1 controller cycles after it rose`` (tt, 100 MHz)
   * - ``clock_late_tt_800mhz``, ``clock_late_ss_800mhz``, ``clock_late_ff_800mhz``, ``clock_late_ff_580mhz``
     - 84ff932
     - ``lock fell 10 controller cycles after it rose`` (800 MHz, 25 MHz), ``lock fell 7 controller cycles after it rose`` (580 MHz, 25 MHz), ``lock fell 1 controller cycles after it rose`` (800 MHz, 100 MHz), ``2 searches`` (580 MHz at 100 MHz, all at 200 MHz)
   * - ``written_offset_rst_n_reset_tt_800mhz``, 25 and 100 MHz
     - 84ff932
     - ``no lock``
   * - ``written_offset_rst_n_reset_tt_800mhz``, 200 MHz
     - mutation ``offset_now_registered``
     - ``no lock``
   * - ``override_lock_masked_tt_500mhz``
     - 84ff932
     - ``lock read 1 in 9 pclk cycles after the override write`` (25 MHz), 13 (100 MHz), 19 (200 MHz)
   * - ``override_on_off_lock_masked_tt_500mhz``
     - 84ff932
     - ``lock read 1 in 8 pclk cycles after the override write`` (25 MHz), 14 (100 MHz), 19 (200 MHz)
   * - ``release_32_eighths_tt_500mhz``, ``release_32_eighths_ss_500mhz``, ``release_32_eighths_ff_500mhz``
     - 84ff932
     - ``search count 1 after a release -32 eighths away``
   * - ``release_33_eighths_tt_500mhz``, ``release_33_eighths_ss_500mhz``, ``release_33_eighths_ff_500mhz``
     - mutation ``window33``
     - ``no search after a release -33 eighths away``
   * - ``lock_at_fifth_decision``
     - 84ff932
     - ``lock at decision 6 of up, up, down, up, down``
   * - ``no_lock_same_sign``
     - mutation ``repeat_counts``
     - ``lock at up step 4``
   * - ``status_clock_absent``
     - mutation ``pready_clock``
     - ``status read took 66 pclk cycles, 2600.0 ns from setup to access`` (25 MHz), 650.0 ns (100 MHz), 325.0 ns (200 MHz)
   * - Reset test
     - mutation ``streak_unset``
     - ``ERROR: reset test: tracking did not lock, lock_ctl 0``. The reset test of 84ff932 printed ``unknown_outputs = 0`` on the same mutation.
   * - Cases that compare the start code with the plant's own reading (``written_offset_*``, ``release_*``, ``rst_n_reset_*_tracking``, ``presetn_reset_*``)
     - mutation ``thermo_off_by_one``
     - ``search from 1, reading 12 less offset 10 is 2`` (``rst_n_reset_even_writes_tracking``), ``controller computed -40 eighths, reading 18 at the release`` (``release_32_eighths_tt_500mhz``), 39 failures in all

The mutations, each applied to the mended RTL:

- ``offset_now_registered``: the start code uses the offset register alone, not the offset of a load applied in the same cycle.
- ``window33``: the release window compares the distance with 33 eighths instead of 32.
- ``repeat_counts``: a repeated step adds to the count of alternating decisions.
- ``pready_clock``: ``pready`` follows clock_ok, so a transfer waits while the clock is stopped.
- ``streak_unset``: the count of alternating decisions is neither reset nor cleared on entry to tracking.
- ``thermo_off_by_one``: the thermometer coder returns the last tap that reads 1 instead of the first that reads 0.
