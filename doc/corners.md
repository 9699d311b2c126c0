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
| level | fs_hot, VIN 4.5 V, VCCD 1.62 V | 14.35 ns | at most 100 ns | met |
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
| vin_first | fs_hot | 0.005508 V | at most 0.1 V | met |
| vin_first | ss_cold_4v5 | 0.006606 V | at most 0.1 V | met |
| vin_first | ss_cold_5v5 | 0.006679 V | at most 0.1 V | met |
| vin_first | ff_hot_4v5 | 0.004022 V | at most 0.1 V | met |
| vin_first | ff_hot_5v5 | 0.004135 V | at most 0.1 V | met |
| vin_first | ss_lowrc_cold | 0.00661 V | at most 0.1 V | met |
| vin_first | ss_lowrc_hot | 0.004927 V | at most 0.1 V | met |
| vin_first | ff_highrc_cold | 0.005794 V | at most 0.1 V | met |
| vin_first | ff_highrc_hot | 0.004133 V | at most 0.1 V | met |
| servo_stability | sf_cold | 83.38 deg | at least 45 deg | met |
| servo_stability | sf_hot | 71.06 deg | at least 45 deg | met |
| servo_stability | fs_cold | 83.1 deg | at least 45 deg | met |
| servo_stability | fs_hot | 70.43 deg | at least 45 deg | met |
| servo_stability | ss_cold_4v5 | 85.21 deg | at least 45 deg | met |
| servo_stability | ss_cold_5v5 | 85.29 deg | at least 45 deg | met |
| servo_stability | ff_hot_4v5 | 68.84 deg | at least 45 deg | met |
| servo_stability | ff_hot_5v5 | 68.25 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_cold | 80.31 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_hot | no value | at least 45 deg | failed |
| servo_stability | ff_highrc_cold | 85.93 deg | at least 45 deg | met |
| servo_stability | ff_highrc_hot | 73.31 deg | at least 45 deg | met |
| accuracy_core | sf_cold | 0.0296 % | at most 3 % | met |
| accuracy_core | sf_hot | 0.03154 % | at most 3 % | met |
| accuracy_core | fs_cold | 0.02877 % | at most 3 % | met |
| accuracy_core | fs_hot | 0.0316 % | at most 3 % | met |
| accuracy_core | ss_cold_4v5 | 0.02783 % | at most 3 % | met |
| accuracy_core | ss_cold_5v5 | 0.02646 % | at most 3 % | met |
| accuracy_core | ff_hot_4v5 | 0.04172 % | at most 3 % | met |
| accuracy_core | ff_hot_5v5 | 0.03487 % | at most 3 % | met |
| accuracy_core | ss_lowrc_cold | 0.03266 % | at most 3 % | met |
| accuracy_core | ss_lowrc_hot | 0.05577 % | at most 3 % | met |
| accuracy_core | ff_highrc_cold | 0.02611 % | at most 3 % | met |
| accuracy_core | ff_highrc_hot | 0.0296 % | at most 3 % | met |
| function | sf_cold | 0.06056 % | at most 3 % | met |
| function | sf_hot | 0.0645 % | at most 3 % | met |
| function | fs_cold | 0.052 % | at most 3 % | met |
| function | fs_hot | 0.08695 % | at most 3 % | met |
| function | ss_cold_4v5 | 0.06385 % | at most 3 % | met |
| function | ss_cold_5v5 | 0.1158 % | at most 3 % | met |
| function | ff_hot_4v5 | 0.05465 % | at most 3 % | met |
| function | ff_hot_5v5 | 0.0555 % | at most 3 % | met |
| function | ss_lowrc_cold | 0.07724 % | at most 3 % | met |
| function | ss_lowrc_hot | 0.08615 % | at most 3 % | met |
| function | ff_highrc_cold | 0.1053 % | at most 3 % | met |
| function | ff_highrc_hot | 0.0793 % | at most 3 % | met |
| startup | sf_cold | 14.49 us | at most 20 us | met |
| startup | sf_hot | 17.06 us | at most 20 us | met |
| startup | fs_cold | 14.44 us | at most 20 us | met |
| startup | fs_hot | 17.13 us | at most 20 us | met |
| startup | ss_cold_4v5 | 15.33 us | at most 20 us | met |
| startup | ss_cold_5v5 | 14.1 us | at most 20 us | met |
| startup | ff_hot_4v5 | 17.21 us | at most 20 us | met |
| startup | ff_hot_5v5 | 16.01 us | at most 20 us | met |
| startup | ss_lowrc_cold | 14.33 us | at most 20 us | met |
| startup | ss_lowrc_hot | 18.13 us | at most 20 us | met |
| startup | ff_highrc_cold | 14.11 us | at most 20 us | met |
| startup | ff_highrc_hot | 17.33 us | at most 20 us | met |
| startup_peak | sf_cold | -0.0605 % | at most 5 % | met |
| startup_peak | sf_hot | -0.062 % | at most 5 % | met |
| startup_peak | fs_cold | -0.052 % | at most 5 % | met |
| startup_peak | fs_hot | -0.085 % | at most 5 % | met |
| startup_peak | ss_cold_4v5 | -0.0637 % | at most 5 % | met |
| startup_peak | ss_cold_5v5 | -0.1158 % | at most 5 % | met |
| startup_peak | ff_hot_4v5 | -0.0523 % | at most 5 % | met |
| startup_peak | ff_hot_5v5 | -0.0543 % | at most 5 % | met |
| startup_peak | ss_lowrc_cold | -0.0771 % | at most 5 % | met |
| startup_peak | ss_lowrc_hot | -0.0818 % | at most 5 % | met |
| startup_peak | ff_highrc_cold | 0.1752 % | at most 5 % | met |
| startup_peak | ff_highrc_hot | -0.0772 % | at most 5 % | met |
| burst | sf_cold | 13.49 mV | at most 350 mV | met |
| burst | sf_hot | 20.39 mV | at most 350 mV | met |
| burst | fs_cold | 12.9 mV | at most 350 mV | met |
| burst | fs_hot | 20.19 mV | at most 350 mV | met |
| burst | ss_cold_4v5 | 14.23 mV | at most 350 mV | met |
| burst | ss_cold_5v5 | 12.42 mV | at most 350 mV | met |
| burst | ff_hot_4v5 | 21.61 mV | at most 350 mV | met |
| burst | ff_hot_5v5 | 19.05 mV | at most 350 mV | met |
| burst | ss_lowrc_cold | 13.29 mV | at most 350 mV | met |
| burst | ss_lowrc_hot | 23.57 mV | at most 350 mV | met |
| burst | ff_highrc_cold | 11.57 mV | at most 350 mV | met |
| burst | ff_highrc_hot | 20.09 mV | at most 350 mV | met |
| code_change | sf_cold | 0.9388 us | at most 3 us | met |
| code_change | sf_hot | 1.294 us | at most 3 us | met |
| code_change | fs_cold | 0.94 us | at most 3 us | met |
| code_change | fs_hot | 1.293 us | at most 3 us | met |
| code_change | ss_cold_4v5 | 1.1 us | at most 3 us | met |
| code_change | ss_cold_5v5 | 1.086 us | at most 3 us | met |
| code_change | ff_hot_4v5 | 1.142 us | at most 3 us | met |
| code_change | ff_hot_5v5 | 1.139 us | at most 3 us | met |
| code_change | ss_lowrc_cold | 0.7848 us | at most 3 us | met |
| code_change | ss_lowrc_hot | 1.134 us | at most 3 us | met |
| code_change | ff_highrc_cold | 1.101 us | at most 3 us | met |
| code_change | ff_highrc_hot | 1.473 us | at most 3 us | met |
| psrr | sf_cold, VIN 4.5 V | 28.4 dB | at least 26 dB | met |
| psrr | sf_hot, VIN 4.5 V | 28.04 dB | at least 26 dB | met |
| psrr | fs_cold, VIN 4.5 V | 29.52 dB | at least 26 dB | met |
| psrr | fs_hot, VIN 4.5 V | 29.45 dB | at least 26 dB | met |
| psrr | ss_cold_4v5, VIN 4.5 V | 28.04 dB | at least 26 dB | met |
| psrr | ss_cold_5v5, VIN 4.5 V | 28.04 dB | at least 26 dB | met |
| psrr | ff_hot_4v5, VIN 4.5 V | 28.72 dB | at least 26 dB | met |
| psrr | ff_hot_5v5, VIN 4.5 V | 28.72 dB | at least 26 dB | met |
| psrr | ss_lowrc_cold, VIN 4.5 V | 29.3 dB | at least 26 dB | met |
| psrr | ss_lowrc_hot, VIN 4.5 V | 17.2 dB | at least 26 dB | missed |
| psrr | ff_highrc_cold, VIN 4.5 V | 28.74 dB | at least 26 dB | met |
| psrr | ff_highrc_hot, VIN 4.5 V | 29.01 dB | at least 26 dB | met |
| power | sf_cold | 521.5 uA | at most 600 uA | met |
| power | sf_hot | 480.6 uA | at most 600 uA | met |
| power | fs_cold | 541.1 uA | at most 600 uA | met |
| power | fs_hot | 493.6 uA | at most 600 uA | met |
| power | ss_cold_4v5 | 473.7 uA | at most 600 uA | met |
| power | ss_cold_5v5 | 481.2 uA | at most 600 uA | met |
| power | ff_hot_4v5 | 557.3 uA | at most 600 uA | met |
| power | ff_hot_5v5 | 564.8 uA | at most 600 uA | met |
| power | ss_lowrc_cold | 627.8 uA | at most 600 uA | missed |
| power | ss_lowrc_hot | 568.3 uA | at most 600 uA | met |
| power | ff_highrc_cold | 470.2 uA | at most 600 uA | met |
| power | ff_highrc_hot | 424.7 uA | at most 600 uA | met |
| stability | sf_cold | 58.4 deg | at least 45 deg | met |
| stability | sf_hot | 53.91 deg | at least 45 deg | met |
| stability | fs_cold | 58.28 deg | at least 45 deg | met |
| stability | fs_hot | 54.65 deg | at least 45 deg | met |
| stability | ss_cold_4v5 | 56.92 deg | at least 45 deg | met |
| stability | ss_cold_5v5 | 55.68 deg | at least 45 deg | met |
| stability | ff_hot_4v5 | 56.69 deg | at least 45 deg | met |
| stability | ff_hot_5v5 | 56.84 deg | at least 45 deg | met |
| stability | ss_lowrc_cold | 57.36 deg | at least 45 deg | met |
| stability | ss_lowrc_hot | 56.8 deg | at least 45 deg | met |
| stability | ff_highrc_cold | 54.53 deg | at least 45 deg | met |
| stability | ff_highrc_hot | 50.75 deg | at least 45 deg | met |
| flat_loop | sf_cold | 1.015 | at most 1.5 | met |
| flat_loop | sf_hot | 1.008 | at most 1.5 | met |
| flat_loop | fs_cold | 1.015 | at most 1.5 | met |
| flat_loop | fs_hot | 1.007 | at most 1.5 | met |
| flat_loop | ss_cold_4v5 | 1.009 | at most 1.5 | met |
| flat_loop | ss_cold_5v5 | 1.005 | at most 1.5 | met |
| flat_loop | ff_hot_4v5 | 1.024 | at most 1.5 | met |
| flat_loop | ff_hot_5v5 | 1.015 | at most 1.5 | met |
| flat_loop | ss_lowrc_cold | 1.01 | at most 1.5 | met |
| flat_loop | ss_lowrc_hot | 1.017 | at most 1.5 | met |
| flat_loop | ff_highrc_cold | 1.014 | at most 1.5 | met |
| flat_loop | ff_highrc_hot | 1.01 | at most 1.5 | met |
| crossover | sf_cold | 7.685 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | sf_hot | 5.818 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_cold | 8.266 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_hot | 6.136 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_4v5 | 6.817 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_5v5 | 6.846 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_4v5 | 7.046 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_5v5 | 7.072 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_cold | 9.554 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_hot | 6.929 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_cold | 6.779 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_hot | 5.119 MHz | at least 5 MHz (stretch) | met (stretch) |
| stability_noload | sf_cold | 50.19 deg | at least 45 deg | met |
| stability_noload | sf_hot | 47.57 deg | at least 45 deg | met |
| stability_noload | fs_cold | 48.58 deg | at least 45 deg | met |
| stability_noload | fs_hot | 47.12 deg | at least 45 deg | met |
| stability_noload | ss_cold_4v5 | 50.65 deg | at least 45 deg | met |
| stability_noload | ss_cold_5v5 | 51.34 deg | at least 45 deg | met |
| stability_noload | ff_hot_4v5 | 45.56 deg | at least 45 deg | met |
| stability_noload | ff_hot_5v5 | 46.14 deg | at least 45 deg | met |
| stability_noload | ss_lowrc_cold | 47.05 deg | at least 45 deg | met |
| stability_noload | ss_lowrc_hot | 45.37 deg | at least 45 deg | met |
| stability_noload | ff_highrc_cold | 52.03 deg | at least 45 deg | met |
| stability_noload | ff_highrc_hot | 48.82 deg | at least 45 deg | met |

signoff leaves a row without values when its bench gave none at one crossing. For servo_stability, the figures of the other crossings are read from the post.log of their runs.

## Burst ringing

Largest excursion of VOUT above 10 MHz during the 2.5 mA step. The specification gives no limit.

| Crossing | Code 00000 | Code 11111 |
|---|---|---|
| sf_cold | 0.0005 mV | 0.0007 mV |
| sf_hot | 0.0015 mV | 0.0018 mV |
| fs_cold | 0.0005 mV | 0.0005 mV |
| fs_hot | 0.0013 mV | 0.0016 mV |
| ss_cold_4v5 | 0.0009 mV | 0.0011 mV |
| ss_cold_5v5 | 0.0008 mV | 0.0009 mV |
| ff_hot_4v5 | 0.0009 mV | 0.0016 mV |
| ff_hot_5v5 | 0.0007 mV | 0.0012 mV |
| ss_lowrc_cold | 0.0003 mV | 0.0003 mV |
| ss_lowrc_hot | 0.0011 mV | 0.0015 mV |
| ff_highrc_cold | 0.0008 mV | 0.0011 mV |
| ff_highrc_hot | 0.0018 mV | 0.002 mV |

## Missed and not measured

- psrr at ss_lowrc_hot, VIN 4.5 V: 17.2 dB
- power at ss_lowrc_cold: 627.8 uA
- servo_stability (bench servo) at ss_lowrc_hot: no value (ldomeas servo: tian_servo_t0000.raw: the loop gain never crosses 0 dB between 1e+03 and 1e+09 Hz (it runs from -102.7 to -116.4 dB)), see build/signoff/crossings/spec/servo/ss_lowrc_hot/run.log and post.log

Their causes, and what was mended, are in doc/failures.md, section Crossed corners. What stays unmended is listed in signoff/pending.

tools/corners_table.py wrote this file from the run `signoff run corners/crossings.toml -j 3 --out build/signoff/crossings` of 2026-12-20 15:30 UTC (exit status 1, FAIL), commit 2aea786-dirty, on the configured and schematic netlists.
