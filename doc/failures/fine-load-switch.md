# Fine loads behind a plain NMOS switch

The first fine stage switched each MOS-gate load through a single NMOS. The load node then charged only to the supply less a threshold, and the fine range came out almost the same in picoseconds at the slow and fast corners (83 ps against 81 ps, line bench), so it did not follow the coarse step (90 ps against 52 ps).

Fix: each load is switched by a transmission gate with a local inverter, still controlled by its own `ftq` bit. The range now tracks the coarse step: 1.69 steps at ss, 1.93 at tt and 2.11 at ff (line bench, schematic).

The figures before the fix come from runs that were not recorded, on netlists from before the first commit (cfd24b2). The figures after it are those of the line bench run recorded with commit 3340010, and the CI run of commit bc84985 gives the same.
