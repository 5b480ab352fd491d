# Behavioural loop limit cycle from the time step

An `adc_bridge` fires at the first accepted time point after a crossing, so each stand-in boundary added up to one time step of lag. At a 2 ps step the behavioural loop settled in a limit cycle between fine codes 5 and 6 with a phase error of 1.99 ps and a peak of 6.1 ps.

Fix: behavioural runs use a 1 ps step, and stand-ins hand edges to each other with 1 ps ramps. The phase error is then 0.21 ps at tt (behavioural loop, `python3 benches/loop.py --model`).

The 1.99, 6.1 and 0.21 ps come from runs of the behavioural loop on the first-cut stand-ins (model) that were not recorded. The first commit (cfd24b2) already carries the 1 ps step.
