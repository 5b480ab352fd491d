Design review
=============

The plan was reviewed twice by reading, before any simulation: once by three reviewers who had only the specification and the plan, and once more later, on the plan and the specification alone. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A covering part that is not built yet is marked as such and stands in ``signoff/pending``.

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
     - Row ``delay_min`` (``line`` bench, every corner): 494 ps at ss on the schematic.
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
     - Row ``lock`` on transistors at every corner (98 cycles at tt, ss and ff), and project row ``offset_error`` (``steps`` bench, 500, 650 and 800 MHz at every corner). The offset's reset value is 9 taps, the reading the ``steps`` bench gives at tt and 800 MHz. Row ``lock_500`` needs the model (pending).
   * - DR5
     - Two lock rules gave relock counts 33% apart depending on where lock fell within an LSB.
     - serious
     - One rule: four consecutive decisions in which no step repeats the sign of the step before.
     - Controller smoke bench (lock by alternation and by holds give equal counts). The logic bench and row ``relock_agreement`` are not built yet.
   * - DR6
     - ``ft`` acted at once while ``cg`` waited for the mux, so a carry sent one edge out a whole step early.
     - serious
     - Both codes retimed together in ``cosal_codereg`` on one edge.
     - Project rows ``step_edges`` and ``step_single_edge`` (``steps`` bench): carries and coarse steps in both directions at four ``ld`` phases and three frequencies, at every corner.
   * - DR7
     - Loss of lock during an override restarted the search and ended in ``cal_fail``.
     - serious
     - Override freezes the search and both counters.
     - Not built yet: the override comes with the register port and the logic bench.
   * - DR8
     - Multi-tap code jumps in override put runts on ``clk_smp``.
     - serious
     - Fields carried by a strobe toggle, codes walked one step a cycle, runts only while a search runs.
     - The controller smoke bench checks that every code change in lock is a single step, and project row ``step_pulse`` (``steps`` bench) holds the shortest pulse at ``clk_smp``. That row is not met yet, because the line itself leaves a high time of 0.36 to 0.37 of the period (pending, see the failure note on the sampler clock's duty cycle). The logic bench is not built yet.
   * - DR9
     - Release from override near 1.5 periods could lock on a harmonic.
     - serious
     - On release the TDC measures once and the search restarts if the code is more than two taps away.
     - Not built yet: comes with the override.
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
     - ``cosal_div8`` block bench: a 100 ps window either side of the capture edge is captured at tt, ss, ff and two crossings. The flow's input constraint is not built yet.
   * - DR12
     - TDC reach at 500 MHz FF was one tap, and no transition was undefined.
     - minor
     - Span at least two taps past the sampling instant, and k is 32 when there is no transition.
     - Controller smoke bench (all-ones and all-zeros TDC words), and project row ``tdc_reach`` (``steps`` bench, taps past the first unreached one at 500 MHz, at least 2).
   * - DR13
     - The supply jitter margin was about 5 ps, not 14.
     - minor
     - Budget 24 ps, receiver delay under 200 ps.
     - Row ``supply_jitter``. The ``supply`` bench is not built yet.
   * - DR14
     - Status readback stalls or returns a stale lock while the clock is absent.
     - minor
     - The register port never waits on ``clk_ctl``, and a clock-activity flag clears lock.
     - Not built yet: comes with the register port.
   * - DR15
     - A self-clearing restart bit is lost when ``pclk`` is faster than ``clk_ctl``.
     - minor
     - Strobe toggles.
     - Not built yet: comes with the register port.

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
     - Project rows ``step_edges``, ``step_pulse`` and ``step_single_edge`` (``steps`` bench, carries in both directions at four ``ld`` phases, at 500, 650 and 800 MHz, at every corner). No edge is missing or extra at any corner. At ss and 800 MHz a load between coarse codes 0 and 1 still lands over two edges (pending).
   * - DR17
     - Two register loads written while ``clk_ctl`` is stopped toggle the strobe twice, so neither reaches the controller.
     - serious
     - An acknowledge toggle, a held snapshot and a second load for a write made meanwhile.
     - Not built yet: comes with the register port and the logic bench.
   * - DR18
     - After the clock stops and resumes at another frequency, lock reads 1 at once with the old delay.
     - serious
     - A detected clock stop clears the controller's lock and forces a new search when ``clk_ctl`` returns.
     - Not built yet: comes with the clock-activity detector and the logic bench.
   * - DR19
     - The codes crossed into the ``rclk`` domain with no timing window, so a carry could be captured in two parts one reference cycle apart.
     - serious
     - ``cosal_div8`` drives ``ld`` for one reference cycle two cycles after ``clk_ctl`` rises, and ``cosal_codereg`` captures only in the ``rclk`` low phase that a latch-based clock gate passes during ``ld``.
     - ``cosal_codereg`` block bench and ``cosal_div8`` block bench (one ``ld`` pulse a controller cycle, in state 2), and project row ``step_single_edge`` (``steps`` bench). The codes must be settled before ``ld`` rises and held for a reference cycle after it falls, because the bank may still capture in the ``rclk`` low phase that follows. A first form of the bench, with ``ld`` rising half a period after the change and the next change 0.75 of a period after ``ld`` fell, saw a carry at the latest ``ld`` phase land in parts at tt and 800 MHz. The bench now gives the codes a period before ``ld`` and 1.25 periods after it, and the controller gives them two and five.
   * - DR20
     - Lock stays set through an override, so a relock count taken from the release can be zero in both model and transistors.
     - serious
     - Clear lock when an override starts, count relock to the next rising edge of lock, and fail the count if lock was not low at the release.
     - Not built yet: comes with the override and the relock run.
