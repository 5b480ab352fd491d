# Controller faults at reset, override and release

The logic bench, run at `pclk` of 25, 100 and 200 MHz on the controller of commit 84ff932, showed five faults in ordinary use. Each has its own logic case, listed with the line it printed in the design review's section "Logic cases shown to fail". The figures below come from the logic bench (RTL around the model's plant).

## Second search after a late clock or a late controller reset

When the forwarded clock started 2 us after both resets, or `rst_n` was released 1 us (or 40 `pclk` cycles) after `presetn`, every start searched twice. The bench printed `2 searches` or `lock fell 1 controller cycles after it rose` at `pclk` of 100 and 200 MHz, and `lock fell 7 controller cycles after it rose` to `lock fell 12 controller cycles after it rose` at 25 MHz.

The clock-activity counter is reset with the controller. While it stood still, the port timed out, and since a time-out before the first activity change counted as a stop, it queued a restart. The restart went out with the forced load and landed in the first search.

Fix: the port takes the controller's reset through its own synchroniser on `pclk` and keeps a flag, cleared by that reset and set by a rise of the activity bit, that says the clock has run since. A time-out queues a restart only with the flag set. A port reset alone leaves the flag alone, so a stop that spans a port reset still restarts the search when the clock returns. The cases now lock in 96 to 142 reference cycles with one search and one rise of `lock_ctl` and `lock`.

## Written offset lost after a controller reset alone

With a TDC reading 5 taps long and the offset written to 14, a pulse on `rst_n` alone ended in a calibration failure at `pclk` of 25 and 100 MHz (`no lock`). The search starts two controller cycles after reset with the reset offset of 9, and the forced load that carries the written offset arrived after the TDC reading had been used.

Fix: the search still starts at once, so the `d_cosim` wrappers, whose port is held in reset with `pclk` at 0, search and lock as before. When the first load after a controller reset brings another offset or carry while the controller is in the SAR, a retry, tracking or the failed state, the controller searches again once with the loaded fields. The case now locks 88 reference cycles after the load at 25 and 100 MHz, and 64 at 200 MHz, searching from the reading less 14.

## Lock read 1 after an override write

After an override write at 500 MHz, the port's `lock` stayed at 1 for 8 to 19 `pclk` cycles, until a status snapshot showed the controller in override, while the codes walked two coarse steps off. The same happened with a write of `ovr_en` = 1 followed at once by `ovr_en` = 0.

Fix: an override write clears `lock` on the same `pclk` edge and sets the mask, and the mask is cleared only by a fresh snapshot that echoes the last load while no written field waits for its load. After a quick on-then-off override, `lock` therefore reads 0 until a snapshot shows the controller's own lock after the relock.

## False loss of lock after a release

A release at 32 eighths of a tap from the TDC's estimate is inside the window, so tracking resumes, but the lock code lay more than 32 single steps away. The run limit of 32 fired, which also counts a loss in `lost_count`, and the search restarted (`search count 1 after a release -32 eighths away` at every corner's plant).

Fix: the run limit applies only while lock is set, and a loss is counted only while lock is set. The limit stays at 32. A carry past coarse 0 or 31 still restarts the search without lock. The cases now track to lock in 328 to 352 reference cycles with no search and `lost_count` unchanged, and a release 33 eighths away searches and relocks in 88.

## Lock one decision late after a repeated step

Decisions up, up, down, up, down locked at the sixth decision, not the fifth. A repeated step cleared the count of alternating decisions to 0, although it is itself the first decision of a new alternating run.

Fix: a repeated step sets the count to 1. Four alternations and four holds still lock at the fourth decision, and eight up steps never lock. A relock after a run of same-sign steps now ends one controller cycle sooner: the logic bench's release 8 LSB off at tt and 800 MHz relocks in 112 reference cycles, against 120 before.
