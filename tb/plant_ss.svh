// ss: line bench on the schematic (signoff sim, same figures as the CI run on commit bc84985) and detector bench means; hand-entered
corner_name    = "ss";
insertion_ps   = 494.2;
tap_ps         = '{0.0, 93.5, 184.0, 274.4, 364.8, 455.2, 545.6, 636.0,
                   726.4, 816.8, 907.2, 997.6, 1088.0, 1178.4, 1268.8, 1359.2,
                   1449.6, 1540.0, 1630.4, 1720.8, 1811.2, 1901.6, 1992.0, 2082.4,
                   2172.8, 2263.2, 2353.6, 2444.0, 2534.4, 2624.8, 2715.2, 2805.4};
fine_ps        = '{0.00, 10.51, 21.02, 31.52, 42.03, 52.54, 63.05, 73.56,
                   84.06, 94.57, 105.08, 115.59, 126.10, 136.60, 147.11, 157.62};
tdc_delay_ps   = 236.0;  // reading less lock code 9 or 10 taps, 500 to 800 MHz (steps bench)
pd_offset_ps   = 1.0;
pd_deadzone_ps = 1.9;
pd_noise_ps    = 1.0;  // rms per decision, estimate
