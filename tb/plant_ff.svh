// ff: line bench on the schematic (signoff sim, same figures as the CI run on commit bc84985) and detector bench means; hand-entered
corner_name    = "ff";
insertion_ps   = 247.1;
tap_ps         = '{0.0, 52.1, 103.9, 155.7, 207.5, 259.2, 311.0, 362.8,
                   414.6, 466.4, 518.1, 569.9, 621.7, 673.5, 725.3, 777.0,
                   828.8, 880.6, 932.4, 984.2, 1035.9, 1087.7, 1139.5, 1191.3,
                   1243.1, 1294.8, 1346.6, 1398.4, 1450.2, 1501.9, 1553.7, 1605.3};
fine_ps        = '{0.00, 7.32, 14.64, 21.96, 29.28, 36.60, 43.93, 51.25,
                   58.57, 65.89, 73.21, 80.53, 87.85, 95.17, 102.49, 109.81};
tdc_delay_ps   = 160.0;  // reading less lock code 9 or 10 taps, 500 to 800 MHz (steps bench)
pd_offset_ps   = 0.3;
pd_deadzone_ps = 1.0;
pd_noise_ps    = 1.0;  // rms per decision, estimate
