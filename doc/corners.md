# Crossed corners

The locked corners pair slow transistors with slow passives and the low supply, and fast with fast and the
high supply. The ranges of the specification (VIN 4.5 to 5.5 V, VCCD 1.62 to 1.98 V, -40 to 125 °C) also
allow the crossings below. We run the shortest bench of every block at each of them and hold it to the
limits of the locked rows and of the project's own rows, under the same row names. The configuration is
corners/crossings.toml, and `make corners` runs it outside CI and rewrites this file.

- VCCD is 1.62 V at -40 °C and 1.98 V at 125 °C for sf and fs, 1.62 V with ss and 1.98 V with ff, as in the
  locked corners.
- R and C are typical at sf and fs. ss_cold_4v5 equals the locked ss_cold and ff_hot_5v5 the locked ff_hot.
- The row level is taken at every pair of VIN (4.5, 5.5 V) and VCCD (1.62, 1.98 V) at each crossing. VIN
  5.5 V with VCCD 1.62 V makes the latch of ldo_ls strongest against its pull-down (design review, case
  DR7), but its output inverters are slower at 4.5 V, where the delay is often the longer. The enable rows
  of the same bench (vccd_loss, vin_first) run at the crossing's own supplies.
- psrr runs at VIN 4.5 V at every crossing, where the specification states it.
- The specification gives the quiescent current (power) at the typical corner and 5 V alone, so at a
  crossing its 600 uA limit is a reference, and a figure above it is not a miss of the specification.
- The core bench (accuracy_core) runs on nominal devices. Its mismatch samples, and those of accuracy,
  accuracy_stretch and ratio_spread, are not run here.
- Not run here either: the enable bench, the staircase bench (code_staircase, for which codestep stands),
  and function_tt (typical corner alone).

## Crossings

| Crossing | Process | VIN | VCCD | Temperature | R and C |
|---|---|---|---|---|---|
| sf_cold | sf | 4.5 V | 1.62 V | -40 °C | typical |
| sf_hot | sf | 5.5 V | 1.98 V | 125 °C | typical |
| fs_cold | fs | 4.5 V | 1.62 V | -40 °C | typical |
| fs_hot | fs | 5.5 V | 1.98 V | 125 °C | typical |
| ss_cold_4v5 | ss | 4.5 V | 1.62 V | -40 °C | high |
| ss_cold_5v5 | ss | 5.5 V | 1.62 V | -40 °C | high |
| ff_hot_4v5 | ff | 4.5 V | 1.98 V | 125 °C | low |
| ff_hot_5v5 | ff | 5.5 V | 1.98 V | 125 °C | low |
| ss_lowrc_cold | ss | 4.5 V | 1.62 V | -40 °C | low |
| ss_lowrc_hot | ss | 4.5 V | 1.62 V | 125 °C | low |
| ff_highrc_cold | ff | 5.5 V | 1.98 V | -40 °C | high |
| ff_highrc_hot | ff | 5.5 V | 1.98 V | 125 °C | high |

## Results

Each figure is the worst of its bench at that crossing.

| Row | Crossing | Figure | Limit | Status |
|---|---|---|---|---|
| level | sf_cold, VIN 4.5 V, VCCD 1.62 V | 9.499 ns | at most 100 ns | met |
| level | sf_hot, VIN 4.5 V, VCCD 1.62 V | 13.95 ns | at most 100 ns | met |
| level | fs_cold, VIN 4.5 V, VCCD 1.62 V | 9.179 ns | at most 100 ns | met |
| level | fs_hot, VIN 4.5 V, VCCD 1.62 V | 14.32 ns | at most 100 ns | met |
| level | ss_cold_4v5, VIN 4.5 V, VCCD 1.62 V | 10.43 ns | at most 100 ns | met |
| level | ss_cold_5v5, VIN 4.5 V, VCCD 1.62 V | 10.43 ns | at most 100 ns | met |
| level | ff_hot_4v5, VIN 4.5 V, VCCD 1.62 V | 12.53 ns | at most 100 ns | met |
| level | ff_hot_5v5, VIN 4.5 V, VCCD 1.62 V | 12.53 ns | at most 100 ns | met |
| level | ss_lowrc_cold, VIN 4.5 V, VCCD 1.62 V | 10.47 ns | at most 100 ns | met |
| level | ss_lowrc_hot, VIN 4.5 V, VCCD 1.62 V | 15.92 ns | at most 100 ns | met |
| level | ff_highrc_cold, VIN 4.5 V, VCCD 1.62 V | 8.166 ns | at most 100 ns | met |
| level | ff_highrc_hot, VIN 4.5 V, VCCD 1.62 V | 12.56 ns | at most 100 ns | met |
| vccd_loss | sf_cold | 2.178e-09 V | at most 0.1 V | met |
| vccd_loss | sf_hot | 4.018e-08 V | at most 0.1 V | met |
| vccd_loss | fs_cold | 2.297e-09 V | at most 0.1 V | met |
| vccd_loss | fs_hot | 1.97e-07 V | at most 0.1 V | met |
| vccd_loss | ss_cold_4v5 | 2.151e-09 V | at most 0.1 V | met |
| vccd_loss | ss_cold_5v5 | 1.757e-08 V | at most 0.1 V | met |
| vccd_loss | ff_hot_4v5 | 7.079e-08 V | at most 0.1 V | met |
| vccd_loss | ff_hot_5v5 | 1.313e-07 V | at most 0.1 V | met |
| vccd_loss | ss_lowrc_cold | 2.151e-09 V | at most 0.1 V | met |
| vccd_loss | ss_lowrc_hot | 1.389e-08 V | at most 0.1 V | met |
| vccd_loss | ff_highrc_cold | 2.743e-08 V | at most 0.1 V | met |
| vccd_loss | ff_highrc_hot | 1.313e-07 V | at most 0.1 V | met |
| vin_first | sf_cold | 0.006117 V | at most 0.1 V | met |
| vin_first | sf_hot | 0.004078 V | at most 0.1 V | met |
| vin_first | fs_cold | 0.006533 V | at most 0.1 V | met |
| vin_first | fs_hot | 0.005507 V | at most 0.1 V | met |
| vin_first | ss_cold_4v5 | 0.006606 V | at most 0.1 V | met |
| vin_first | ss_cold_5v5 | 0.006679 V | at most 0.1 V | met |
| vin_first | ff_hot_4v5 | 0.004022 V | at most 0.1 V | met |
| vin_first | ff_hot_5v5 | 0.004135 V | at most 0.1 V | met |
| vin_first | ss_lowrc_cold | 0.00661 V | at most 0.1 V | met |
| vin_first | ss_lowrc_hot | 0.004927 V | at most 0.1 V | met |
| vin_first | ff_highrc_cold | 0.005794 V | at most 0.1 V | met |
| vin_first | ff_highrc_hot | 0.004133 V | at most 0.1 V | met |
| servo_stability | sf_cold | 85.65 deg | at least 45 deg | met |
| servo_stability | sf_hot | 72.98 deg | at least 45 deg | met |
| servo_stability | fs_cold | 85.4 deg | at least 45 deg | met |
| servo_stability | fs_hot | 72.44 deg | at least 45 deg | met |
| servo_stability | ss_cold_4v5 | 87.44 deg | at least 45 deg | met |
| servo_stability | ss_cold_5v5 | 87.53 deg | at least 45 deg | met |
| servo_stability | ff_hot_4v5 | 70.2 deg | at least 45 deg | met |
| servo_stability | ff_hot_5v5 | 70.23 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_cold | 82.41 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_hot | 69.72 deg | at least 45 deg | met |
| servo_stability | ff_highrc_cold | 88.22 deg | at least 45 deg | met |
| servo_stability | ff_highrc_hot | 75.24 deg | at least 45 deg | met |
| accuracy_core | sf_cold | 0.00749 % | at most 3 % | met |
| accuracy_core | sf_hot | 0.009374 % | at most 3 % | met |
| accuracy_core | fs_cold | 0.007983 % | at most 3 % | met |
| accuracy_core | fs_hot | 0.01032 % | at most 3 % | met |
| accuracy_core | ss_cold_4v5 | 0.005894 % | at most 3 % | met |
| accuracy_core | ss_cold_5v5 | 0.004473 % | at most 3 % | met |
| accuracy_core | ff_hot_4v5 | 0.02249 % | at most 3 % | met |
| accuracy_core | ff_hot_5v5 | 0.01999 % | at most 3 % | met |
| accuracy_core | ss_lowrc_cold | 0.007348 % | at most 3 % | met |
| accuracy_core | ss_lowrc_hot | 0.02084 % | at most 3 % | met |
| accuracy_core | ff_highrc_cold | 0.007638 % | at most 3 % | met |
| accuracy_core | ff_highrc_hot | 0.01142 % | at most 3 % | met |
| function | sf_cold | 0.0409 % | at most 3 % | met |
| function | sf_hot | 0.092 % | at most 3 % | met |
| function | fs_cold | 0.04265 % | at most 3 % | met |
| function | fs_hot | 0.1043 % | at most 3 % | met |
| function | ss_cold_4v5 | 0.05095 % | at most 3 % | met |
| function | ss_cold_5v5 | 0.0969 % | at most 3 % | met |
| function | ff_hot_4v5 | 0.06685 % | at most 3 % | met |
| function | ff_hot_5v5 | 0.0655 % | at most 3 % | met |
| function | ss_lowrc_cold | 0.0526 % | at most 3 % | met |
| function | ss_lowrc_hot | 0.09605 % | at most 3 % | met |
| function | ff_highrc_cold | 0.08795 % | at most 3 % | met |
| function | ff_highrc_hot | 0.106 % | at most 3 % | met |
| startup | sf_cold | 16.13 us | at most 20 us | met |
| startup | sf_hot | 19.11 us | at most 20 us | met |
| startup | fs_cold | 16.09 us | at most 20 us | met |
| startup | fs_hot | 19.16 us | at most 20 us | met |
| startup | ss_cold_4v5 | 16.95 us | at most 20 us | met |
| startup | ss_cold_5v5 | 15.79 us | at most 20 us | met |
| startup | ff_hot_4v5 | 19.08 us | at most 20 us | met |
| startup | ff_hot_5v5 | 17.93 us | at most 20 us | met |
| startup | ss_lowrc_cold | 15.82 us | at most 20 us | met |
| startup | ss_lowrc_hot | 19.86 us | at most 20 us | met |
| startup | ff_highrc_cold | 15.6 us | at most 20 us | met |
| startup | ff_highrc_hot | 19.58 us | at most 20 us | met |
| startup_peak | sf_cold | -0.0405 % | at most 5 % | met |
| startup_peak | sf_hot | -0.0831 % | at most 5 % | met |
| startup_peak | fs_cold | -0.0423 % | at most 5 % | met |
| startup_peak | fs_hot | -0.0975 % | at most 5 % | met |
| startup_peak | ss_cold_4v5 | -0.0501 % | at most 5 % | met |
| startup_peak | ss_cold_5v5 | -0.0966 % | at most 5 % | met |
| startup_peak | ff_hot_4v5 | -0.0592 % | at most 5 % | met |
| startup_peak | ff_hot_5v5 | -0.0608 % | at most 5 % | met |
| startup_peak | ss_lowrc_cold | -0.0523 % | at most 5 % | met |
| startup_peak | ss_lowrc_hot | -0.0856 % | at most 5 % | met |
| startup_peak | ff_highrc_cold | -0.0878 % | at most 5 % | met |
| startup_peak | ff_highrc_hot | -0.0976 % | at most 5 % | met |
| burst | sf_cold | 11.99 mV | at most 350 mV | met |
| burst | sf_hot | 18.31 mV | at most 350 mV | met |
| burst | fs_cold | 11.52 mV | at most 350 mV | met |
| burst | fs_hot | 18.18 mV | at most 350 mV | met |
| burst | ss_cold_4v5 | 12.66 mV | at most 350 mV | met |
| burst | ss_cold_5v5 | 10.95 mV | at most 350 mV | met |
| burst | ff_hot_4v5 | 19.61 mV | at most 350 mV | met |
| burst | ff_hot_5v5 | 17.18 mV | at most 350 mV | met |
| burst | ss_lowrc_cold | 11.82 mV | at most 350 mV | met |
| burst | ss_lowrc_hot | 21.4 mV | at most 350 mV | met |
| burst | ff_highrc_cold | 10.2 mV | at most 350 mV | met |
| burst | ff_highrc_hot | 17.97 mV | at most 350 mV | met |
| code_change | sf_cold | 1.369 us | at most 3 us | met |
| code_change | sf_hot | 2.064 us | at most 3 us | met |
| code_change | fs_cold | 1.37 us | at most 3 us | met |
| code_change | fs_hot | 2.065 us | at most 3 us | met |
| code_change | ss_cold_4v5 | 1.523 us | at most 3 us | met |
| code_change | ss_cold_5v5 | 1.506 us | at most 3 us | met |
| code_change | ff_hot_4v5 | 1.882 us | at most 3 us | met |
| code_change | ff_hot_5v5 | 1.875 us | at most 3 us | met |
| code_change | ss_lowrc_cold | 1.204 us | at most 3 us | met |
| code_change | ss_lowrc_hot | 1.869 us | at most 3 us | met |
| code_change | ff_highrc_cold | 1.528 us | at most 3 us | met |
| code_change | ff_highrc_hot | 2.272 us | at most 3 us | met |
| psrr | sf_cold, VIN 4.5 V | 42.41 dB | at least 26 dB | met |
| psrr | sf_hot, VIN 4.5 V | 41.62 dB | at least 26 dB | met |
| psrr | fs_cold, VIN 4.5 V | 45 dB | at least 26 dB | met |
| psrr | fs_hot, VIN 4.5 V | 43.15 dB | at least 26 dB | met |
| psrr | ss_cold_4v5, VIN 4.5 V | 43.44 dB | at least 26 dB | met |
| psrr | ss_cold_5v5, VIN 4.5 V | 43.44 dB | at least 26 dB | met |
| psrr | ff_hot_4v5, VIN 4.5 V | 43.09 dB | at least 26 dB | met |
| psrr | ff_hot_5v5, VIN 4.5 V | 43.09 dB | at least 26 dB | met |
| psrr | ss_lowrc_cold, VIN 4.5 V | 42.04 dB | at least 26 dB | met |
| psrr | ss_lowrc_hot, VIN 4.5 V | 39.66 dB | at least 26 dB | met |
| psrr | ff_highrc_cold, VIN 4.5 V | 43.95 dB | at least 26 dB | met |
| psrr | ff_highrc_hot, VIN 4.5 V | 42.3 dB | at least 26 dB | met |
| power | sf_cold | 523.6 uA | at most 600 uA | met |
| power | sf_hot | 482.4 uA | at most 600 uA | met |
| power | fs_cold | 543 uA | at most 600 uA | met |
| power | fs_hot | 495.4 uA | at most 600 uA | met |
| power | ss_cold_4v5 | 475.5 uA | at most 600 uA | met |
| power | ss_cold_5v5 | 483.1 uA | at most 600 uA | met |
| power | ff_hot_4v5 | 559.4 uA | at most 600 uA | met |
| power | ff_hot_5v5 | 566.8 uA | at most 600 uA | met |
| power | ss_lowrc_cold | 630.3 uA | at most 600 uA | missed |
| power | ss_lowrc_hot | 570.5 uA | at most 600 uA | met |
| power | ff_highrc_cold | 472.1 uA | at most 600 uA | met |
| power | ff_highrc_hot | 426.3 uA | at most 600 uA | met |
| stability | sf_cold | 55.81 deg | at least 45 deg | met |
| stability | sf_hot | 53.24 deg | at least 45 deg | met |
| stability | fs_cold | 54.82 deg | at least 45 deg | met |
| stability | fs_hot | 53.94 deg | at least 45 deg | met |
| stability | ss_cold_4v5 | 55.85 deg | at least 45 deg | met |
| stability | ss_cold_5v5 | 54.79 deg | at least 45 deg | met |
| stability | ff_hot_4v5 | 53.38 deg | at least 45 deg | met |
| stability | ff_hot_5v5 | 54 deg | at least 45 deg | met |
| stability | ss_lowrc_cold | 53.23 deg | at least 45 deg | met |
| stability | ss_lowrc_hot | 53.11 deg | at least 45 deg | met |
| stability | ff_highrc_cold | 53.81 deg | at least 45 deg | met |
| stability | ff_highrc_hot | 50.19 deg | at least 45 deg | met |
| flat_loop | sf_cold | 1.05 | at most 1.5 | met |
| flat_loop | sf_hot | 1.052 | at most 1.5 | met |
| flat_loop | fs_cold | 1.049 | at most 1.5 | met |
| flat_loop | fs_hot | 1.052 | at most 1.5 | met |
| flat_loop | ss_cold_4v5 | 1.038 | at most 1.5 | met |
| flat_loop | ss_cold_5v5 | 1.031 | at most 1.5 | met |
| flat_loop | ff_hot_4v5 | 1.088 | at most 1.5 | met |
| flat_loop | ff_hot_5v5 | 1.077 | at most 1.5 | met |
| flat_loop | ss_lowrc_cold | 1.042 | at most 1.5 | met |
| flat_loop | ss_lowrc_hot | 1.073 | at most 1.5 | met |
| flat_loop | ff_highrc_cold | 1.044 | at most 1.5 | met |
| flat_loop | ff_highrc_hot | 1.052 | at most 1.5 | met |
| crossover | sf_cold | 8.948 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | sf_hot | 6.668 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_cold | 9.601 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_hot | 7.002 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_4v5 | 7.961 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_5v5 | 8.1 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_4v5 | 7.828 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_5v5 | 7.979 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_cold | 11.3 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_hot | 7.823 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_cold | 7.895 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_hot | 5.828 MHz | at least 5 MHz (stretch) | met (stretch) |
| stability_noload | sf_cold | 41.89 deg | at least 45 deg | missed |
| stability_noload | sf_hot | 39.44 deg | at least 45 deg | missed |
| stability_noload | fs_cold | 39.7 deg | at least 45 deg | missed |
| stability_noload | fs_hot | 38.19 deg | at least 45 deg | missed |
| stability_noload | ss_cold_4v5 | 42.32 deg | at least 45 deg | missed |
| stability_noload | ss_cold_5v5 | 43.27 deg | at least 45 deg | missed |
| stability_noload | ff_hot_4v5 | 36.34 deg | at least 45 deg | missed |
| stability_noload | ff_hot_5v5 | 37.32 deg | at least 45 deg | missed |
| stability_noload | ss_lowrc_cold | 37.9 deg | at least 45 deg | missed |
| stability_noload | ss_lowrc_hot | 36.17 deg | at least 45 deg | missed |
| stability_noload | ff_highrc_cold | 44.16 deg | at least 45 deg | missed |
| stability_noload | ff_highrc_hot | 40.6 deg | at least 45 deg | missed |

## Burst ringing

Largest excursion of VOUT above 10 MHz during the 2.5 mA step. The specification gives no limit.

| Crossing | Code 00000 | Code 11111 |
|---|---|---|
| sf_cold | 0.0008 mV | 0.0012 mV |
| sf_hot | 0.002 mV | 0.0032 mV |
| fs_cold | 0.0006 mV | 0.0009 mV |
| fs_hot | 0.0018 mV | 0.0029 mV |
| ss_cold_4v5 | 0.0009 mV | 0.0013 mV |
| ss_cold_5v5 | 0.0008 mV | 0.0011 mV |
| ff_hot_4v5 | 0.002 mV | 0.0038 mV |
| ff_hot_5v5 | 0.0019 mV | 0.0033 mV |
| ss_lowrc_cold | 0.0006 mV | 0.0008 mV |
| ss_lowrc_hot | 0.0021 mV | 0.0035 mV |
| ff_highrc_cold | 0.0008 mV | 0.0012 mV |
| ff_highrc_hot | 0.0018 mV | 0.003 mV |

## Missed and not measured

- power at ss_lowrc_cold: 630.3 uA
- stability_noload at sf_cold: 41.89 deg
- stability_noload at sf_hot: 39.44 deg
- stability_noload at fs_cold: 39.7 deg
- stability_noload at fs_hot: 38.19 deg
- stability_noload at ss_cold_4v5: 42.32 deg
- stability_noload at ss_cold_5v5: 43.27 deg
- stability_noload at ff_hot_4v5: 36.34 deg
- stability_noload at ff_hot_5v5: 37.32 deg
- stability_noload at ss_lowrc_cold: 37.9 deg
- stability_noload at ss_lowrc_hot: 36.17 deg
- stability_noload at ff_highrc_cold: 44.16 deg
- stability_noload at ff_highrc_hot: 40.6 deg

tools/corners_table.py wrote this file from the run `signoff run corners/crossings.toml -j 2 --out build/signoff/crossings` of 2026-12-20 07:00 UTC (exit status 1, FAIL), commit d3671bc, on the schematic netlists.
