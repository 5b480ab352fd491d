# Last tap without a next stage

Tap 31 had no following stage, so its load was lighter and the last coarse step was 6 ps short.

Fix: a dummy first inverter loads tap 31 like every other tap.

The 6 ps comes from a run that was not recorded, on netlists from before the first commit (cfd24b2), which already carries the dummy stage.
