// tt: line bench on the schematic (signoff sim, same figures as the CI run on commit bc84985) and detector bench means; hand-entered
corner_name    = "tt";
insertion_ps   = 355.7;
tap_ps         = '{0.0, 67.9, 136.0, 204.0, 272.1, 340.2, 408.2, 476.3,
                   544.4, 612.4, 680.5, 748.5, 816.6, 884.7, 952.7, 1020.8,
                   1088.9, 1156.9, 1225.0, 1293.0, 1361.1, 1429.2, 1497.2, 1565.3,
                   1633.4, 1701.4, 1769.5, 1837.5, 1905.6, 1973.7, 2041.7, 2109.6};
fine_ps        = '{0.00, 8.76, 17.53, 26.29, 35.05, 43.82, 52.58, 61.34,
                   70.11, 78.87, 87.63, 96.40, 105.16, 113.92, 122.69, 131.45};
tdc_delay_ps   = 187.0;  // reading less lock code 9 or 10 taps, 500 to 800 MHz (steps bench)
pd_offset_ps   = -0.2;
pd_deadzone_ps = 1.4;
pd_noise_ps    = 1.0;  // rms per decision, estimate
