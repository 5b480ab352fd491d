# Last tap without a next stage

Tap 31 had no following stage, so its load was lighter and the last coarse step was 6 ps short.

Fix: a dummy first inverter loads tap 31 like every other tap.
