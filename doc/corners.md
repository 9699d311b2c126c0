# Crossed corners

The locked corners pair slow transistors with slow passives and the low supply, and fast with fast and the
high supply. The ranges of the specification (VIN 4.5 to 5.5 V, VCCD 1.62 to 1.98 V, -40 to 125 °C) also
allow the crossings below. The shortest bench of every block runs at each of them and is held to the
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
| level | sf_cold, VIN 4.5 V, VCCD 1.62 V | 5.378 ns | at most 100 ns | met |
| level | sf_hot, VIN 4.5 V, VCCD 1.62 V | 7.379 ns | at most 100 ns | met |
| level | fs_cold, VIN 4.5 V, VCCD 1.62 V | 5.237 ns | at most 100 ns | met |
| level | fs_hot, VIN 4.5 V, VCCD 1.62 V | 7.581 ns | at most 100 ns | met |
| level | ss_cold_4v5, VIN 4.5 V, VCCD 1.62 V | 6.413 ns | at most 100 ns | met |
| level | ss_cold_5v5, VIN 4.5 V, VCCD 1.62 V | 6.413 ns | at most 100 ns | met |
| level | ff_hot_4v5, VIN 4.5 V, VCCD 1.62 V | 6.548 ns | at most 100 ns | met |
| level | ff_hot_5v5, VIN 4.5 V, VCCD 1.62 V | 6.548 ns | at most 100 ns | met |
| level | ss_lowrc_cold, VIN 4.5 V, VCCD 1.62 V | 6.155 ns | at most 100 ns | met |
| level | ss_lowrc_hot, VIN 4.5 V, VCCD 1.62 V | 8.643 ns | at most 100 ns | met |
| level | ff_highrc_cold, VIN 4.5 V, VCCD 1.62 V | 4.708 ns | at most 100 ns | met |
| level | ff_highrc_hot, VIN 4.5 V, VCCD 1.62 V | 6.736 ns | at most 100 ns | met |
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
| vin_first | fs_cold | 0.006529 V | at most 0.1 V | met |
| vin_first | fs_hot | 0.005508 V | at most 0.1 V | met |
| vin_first | ss_cold_4v5 | 0.00661 V | at most 0.1 V | met |
| vin_first | ss_cold_5v5 | 0.006676 V | at most 0.1 V | met |
| vin_first | ff_hot_4v5 | 0.004022 V | at most 0.1 V | met |
| vin_first | ff_hot_5v5 | 0.004134 V | at most 0.1 V | met |
| vin_first | ss_lowrc_cold | 0.006609 V | at most 0.1 V | met |
| vin_first | ss_lowrc_hot | 0.004927 V | at most 0.1 V | met |
| vin_first | ff_highrc_cold | 0.005789 V | at most 0.1 V | met |
| vin_first | ff_highrc_hot | 0.004133 V | at most 0.1 V | met |
| servo_stability | sf_cold | 84.62 deg | at least 45 deg | met |
| servo_stability | sf_hot | 69.75 deg | at least 45 deg | met |
| servo_stability | fs_cold | 84.18 deg | at least 45 deg | met |
| servo_stability | fs_hot | 68.89 deg | at least 45 deg | met |
| servo_stability | ss_cold_4v5 | 87.1 deg | at least 45 deg | met |
| servo_stability | ss_cold_5v5 | 87.2 deg | at least 45 deg | met |
| servo_stability | ff_hot_4v5 | 66.72 deg | at least 45 deg | met |
| servo_stability | ff_hot_5v5 | 66.16 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_cold | 80.56 deg | at least 45 deg | met |
| servo_stability | ss_lowrc_hot | 66.43 deg | at least 45 deg | met |
| servo_stability | ff_highrc_cold | 88 deg | at least 45 deg | met |
| servo_stability | ff_highrc_hot | 72.48 deg | at least 45 deg | met |
| accuracy_core | sf_cold | 0.02504 % | at most 3 % | met |
| accuracy_core | sf_hot | 0.00305 % | at most 3 % | met |
| accuracy_core | fs_cold | 0.02434 % | at most 3 % | met |
| accuracy_core | fs_hot | 0.0027 % | at most 3 % | met |
| accuracy_core | ss_cold_4v5 | 0.02273 % | at most 3 % | met |
| accuracy_core | ss_cold_5v5 | 0.02141 % | at most 3 % | met |
| accuracy_core | ff_hot_4v5 | 0.01189 % | at most 3 % | met |
| accuracy_core | ff_hot_5v5 | 0.009296 % | at most 3 % | met |
| accuracy_core | ss_lowrc_cold | 0.02837 % | at most 3 % | met |
| accuracy_core | ss_lowrc_hot | 0.01997 % | at most 3 % | met |
| accuracy_core | ff_highrc_cold | 0.02101 % | at most 3 % | met |
| accuracy_core | ff_highrc_hot | 0.00625 % | at most 3 % | met |
| function | sf_cold | 0.1671 % | at most 3 % | met |
| function | sf_hot | 0.08039 % | at most 3 % | met |
| function | fs_cold | 0.1474 % | at most 3 % | met |
| function | fs_hot | 0.0862 % | at most 3 % | met |
| function | ss_cold_4v5 | 0.1746 % | at most 3 % | met |
| function | ss_cold_5v5 | 0.1986 % | at most 3 % | met |
| function | ff_hot_4v5 | 0.07355 % | at most 3 % | met |
| function | ff_hot_5v5 | 0.07417 % | at most 3 % | met |
| function | ss_lowrc_cold | 0.1683 % | at most 3 % | met |
| function | ss_lowrc_hot | 0.1019 % | at most 3 % | met |
| function | ff_highrc_cold | 0.174 % | at most 3 % | met |
| function | ff_highrc_hot | 0.0754 % | at most 3 % | met |
| startup | sf_cold | 12.99 us | at most 20 us | met |
| startup | sf_hot | 13.36 us | at most 20 us | met |
| startup | fs_cold | 12.37 us | at most 20 us | met |
| startup | fs_hot | 12.34 us | at most 20 us | met |
| startup | ss_cold_4v5 | 13.49 us | at most 20 us | met |
| startup | ss_cold_5v5 | 12.35 us | at most 20 us | met |
| startup | ff_hot_4v5 | 14.43 us | at most 20 us | met |
| startup | ff_hot_5v5 | 13.13 us | at most 20 us | met |
| startup | ss_lowrc_cold | 12.68 us | at most 20 us | met |
| startup | ss_lowrc_hot | 14.96 us | at most 20 us | met |
| startup | ff_highrc_cold | 12.54 us | at most 20 us | met |
| startup | ff_highrc_hot | 13.68 us | at most 20 us | met |
| startup_peak | sf_cold | -0.124 % | at most 5 % | met |
| startup_peak | sf_hot | -0.0738 % | at most 5 % | met |
| startup_peak | fs_cold | -0.1147 % | at most 5 % | met |
| startup_peak | fs_hot | 0.9064 % | at most 5 % | met |
| startup_peak | ss_cold_4v5 | -0.1359 % | at most 5 % | met |
| startup_peak | ss_cold_5v5 | -0.1795 % | at most 5 % | met |
| startup_peak | ff_hot_4v5 | -0.0539 % | at most 5 % | met |
| startup_peak | ff_hot_5v5 | 1.433 % | at most 5 % | met |
| startup_peak | ss_lowrc_cold | -0.1315 % | at most 5 % | met |
| startup_peak | ss_lowrc_hot | 1.842 % | at most 5 % | met |
| startup_peak | ff_highrc_cold | -0.1667 % | at most 5 % | met |
| startup_peak | ff_highrc_hot | -0.0734 % | at most 5 % | met |
| detector_margin | sf_cold | 2.455 | at least 1.7 | met |
| detector_margin | sf_hot | 2.355 | at least 1.7 | met |
| detector_margin | fs_cold | 2.508 | at least 1.7 | met |
| detector_margin | fs_hot | 2.416 | at least 1.7 | met |
| detector_margin | ss_cold_4v5 | 2.431 | at least 1.7 | met |
| detector_margin | ss_cold_5v5 | 2.316 | at least 1.7 | met |
| detector_margin | ff_hot_4v5 | 2.5 | at least 1.7 | met |
| detector_margin | ff_hot_5v5 | 2.438 | at least 1.7 | met |
| detector_margin | ss_lowrc_cold | 2.44 | at least 1.7 | met |
| detector_margin | ss_lowrc_hot | 2.418 | at least 1.7 | met |
| detector_margin | ff_highrc_cold | 2.431 | at least 1.7 | met |
| detector_margin | ff_highrc_hot | 2.427 | at least 1.7 | met |
| burst | sf_cold | 21.35 mV | at most 350 mV | met |
| burst | sf_hot | 26.16 mV | at most 350 mV | met |
| burst | fs_cold | 19.22 mV | at most 350 mV | met |
| burst | fs_hot | 24.48 mV | at most 350 mV | met |
| burst | ss_cold_4v5 | 21 mV | at most 350 mV | met |
| burst | ss_cold_5v5 | 20.28 mV | at most 350 mV | met |
| burst | ff_hot_4v5 | 24.51 mV | at most 350 mV | met |
| burst | ff_hot_5v5 | 24.59 mV | at most 350 mV | met |
| burst | ss_lowrc_cold | 20.49 mV | at most 350 mV | met |
| burst | ss_lowrc_hot | 26.36 mV | at most 350 mV | met |
| burst | ff_highrc_cold | 19.18 mV | at most 350 mV | met |
| burst | ff_highrc_hot | 24.37 mV | at most 350 mV | met |
| code_change | sf_cold | 0.9222 us | at most 3 us | met |
| code_change | sf_hot | 1.287 us | at most 3 us | met |
| code_change | fs_cold | 0.9246 us | at most 3 us | met |
| code_change | fs_hot | 1.295 us | at most 3 us | met |
| code_change | ss_cold_4v5 | 1.078 us | at most 3 us | met |
| code_change | ss_cold_5v5 | 1.066 us | at most 3 us | met |
| code_change | ff_hot_4v5 | 1.139 us | at most 3 us | met |
| code_change | ff_hot_5v5 | 1.138 us | at most 3 us | met |
| code_change | ss_lowrc_cold | 0.7735 us | at most 3 us | met |
| code_change | ss_lowrc_hot | 1.132 us | at most 3 us | met |
| code_change | ff_highrc_cold | 1.081 us | at most 3 us | met |
| code_change | ff_highrc_hot | 1.469 us | at most 3 us | met |
| psrr | sf_cold, VIN 4.5 V | 38.55 dB | at least 26 dB | met |
| psrr | sf_hot, VIN 4.5 V | 38.27 dB | at least 26 dB | met |
| psrr | fs_cold, VIN 4.5 V | 38.44 dB | at least 26 dB | met |
| psrr | fs_hot, VIN 4.5 V | 38.04 dB | at least 26 dB | met |
| psrr | ss_cold_4v5, VIN 4.5 V | 37.59 dB | at least 26 dB | met |
| psrr | ss_cold_5v5, VIN 4.5 V | 37.59 dB | at least 26 dB | met |
| psrr | ff_hot_4v5, VIN 4.5 V | 39.72 dB | at least 26 dB | met |
| psrr | ff_hot_5v5, VIN 4.5 V | 39.72 dB | at least 26 dB | met |
| psrr | ss_lowrc_cold, VIN 4.5 V | 40.56 dB | at least 26 dB | met |
| psrr | ss_lowrc_hot, VIN 4.5 V | 40.08 dB | at least 26 dB | met |
| psrr | ff_highrc_cold, VIN 4.5 V | 36.9 dB | at least 26 dB | met |
| psrr | ff_highrc_hot, VIN 4.5 V | 36.72 dB | at least 26 dB | met |
| power | sf_cold | 459.6 uA | at most 600 uA | met |
| power | sf_hot | 425.3 uA | at most 600 uA | met |
| power | fs_cold | 479 uA | at most 600 uA | met |
| power | fs_hot | 438.1 uA | at most 600 uA | met |
| power | ss_cold_4v5 | 418.8 uA | at most 600 uA | met |
| power | ss_cold_5v5 | 424.9 uA | at most 600 uA | met |
| power | ff_hot_4v5 | 494.2 uA | at most 600 uA | met |
| power | ff_hot_5v5 | 500.2 uA | at most 600 uA | met |
| power | ss_lowrc_cold | 555.8 uA | at most 600 uA | met |
| power | ss_lowrc_hot | 504.9 uA | at most 600 uA | met |
| power | ff_highrc_cold | 413.9 uA | at most 600 uA | met |
| power | ff_highrc_hot | 375.9 uA | at most 600 uA | met |
| stability | sf_cold | 51.39 deg | at least 45 deg | met |
| stability | sf_hot | 53.43 deg | at least 45 deg | met |
| stability | fs_cold | 54.12 deg | at least 45 deg | met |
| stability | fs_hot | 55.47 deg | at least 45 deg | met |
| stability | ss_cold_4v5 | 51.24 deg | at least 45 deg | met |
| stability | ss_cold_5v5 | 48.77 deg | at least 45 deg | met |
| stability | ff_hot_4v5 | 55.38 deg | at least 45 deg | met |
| stability | ff_hot_5v5 | 55.03 deg | at least 45 deg | met |
| stability | ss_lowrc_cold | 54.35 deg | at least 45 deg | met |
| stability | ss_lowrc_hot | 55.6 deg | at least 45 deg | met |
| stability | ff_highrc_cold | 46.66 deg | at least 45 deg | met |
| stability | ff_highrc_hot | 51 deg | at least 45 deg | met |
| flat_loop | sf_cold | 1.036 | at most 1.5 | met |
| flat_loop | sf_hot | 1.027 | at most 1.5 | met |
| flat_loop | fs_cold | 1.032 | at most 1.5 | met |
| flat_loop | fs_hot | 1.04 | at most 1.5 | met |
| flat_loop | ss_cold_4v5 | 1.042 | at most 1.5 | met |
| flat_loop | ss_cold_5v5 | 1.036 | at most 1.5 | met |
| flat_loop | ff_hot_4v5 | 1.055 | at most 1.5 | met |
| flat_loop | ff_hot_5v5 | 1.021 | at most 1.5 | met |
| flat_loop | ss_lowrc_cold | 1.028 | at most 1.5 | met |
| flat_loop | ss_lowrc_hot | 1.059 | at most 1.5 | met |
| flat_loop | ff_highrc_cold | 1.035 | at most 1.5 | met |
| flat_loop | ff_highrc_hot | 1.035 | at most 1.5 | met |
| crossover | sf_cold | 7.551 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | sf_hot | 5.568 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_cold | 7.908 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | fs_hot | 5.749 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_4v5 | 6.761 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_cold_5v5 | 6.663 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_4v5 | 6.638 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_hot_5v5 | 6.566 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_cold | 9.01 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ss_lowrc_hot | 6.531 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_cold | 6.557 MHz | at least 5 MHz (stretch) | met (stretch) |
| crossover | ff_highrc_hot | 4.931 MHz | at least 5 MHz (stretch) | missed (stretch) |
| stability_noload | sf_cold | 51.91 deg | at least 45 deg | met |
| stability_noload | sf_hot | 48.48 deg | at least 45 deg | met |
| stability_noload | fs_cold | 49.39 deg | at least 45 deg | met |
| stability_noload | fs_hot | 47.54 deg | at least 45 deg | met |
| stability_noload | ss_cold_4v5 | 51.79 deg | at least 45 deg | met |
| stability_noload | ss_cold_5v5 | 51.71 deg | at least 45 deg | met |
| stability_noload | ff_hot_4v5 | 45.98 deg | at least 45 deg | met |
| stability_noload | ff_hot_5v5 | 46.57 deg | at least 45 deg | met |
| stability_noload | ss_lowrc_cold | 48.97 deg | at least 45 deg | met |
| stability_noload | ss_lowrc_hot | 45.99 deg | at least 45 deg | met |
| stability_noload | ff_highrc_cold | 51.78 deg | at least 45 deg | met |
| stability_noload | ff_highrc_hot | 48.87 deg | at least 45 deg | met |

## Burst ringing

Largest excursion of VOUT above 10 MHz during the 2.5 mA step. The specification gives no limit.

| Crossing | Code 00000 | Code 11111 |
|---|---|---|
| sf_cold | 0.0058 mV | 0.0046 mV |
| sf_hot | 0.0028 mV | 0.0016 mV |
| fs_cold | 0.0047 mV | 0.0035 mV |
| fs_hot | 0.0018 mV | 0.0014 mV |
| ss_cold_4v5 | 0.0063 mV | 0.005 mV |
| ss_cold_5v5 | 0.007 mV | 0.006 mV |
| ff_hot_4v5 | 0.0011 mV | 0.0015 mV |
| ff_hot_5v5 | 0.0017 mV | 0.0008 mV |
| ss_lowrc_cold | 0.007 mV | 0.0052 mV |
| ss_lowrc_hot | 0.001 mV | 0.0014 mV |
| ff_highrc_cold | 0.0069 mV | 0.0059 mV |
| ff_highrc_hot | 0.0026 mV | 0.0019 mV |

## Missed and not measured

- crossover at ff_highrc_hot: 4.931 MHz

Their causes, and what was mended, are in doc/failures.md, section Crossed corners. What stays unmended is listed in signoff/pending.

## Notes of the run

- signoff: ldo_ls, ldo_enable: simulated from the SPICE netlist, with no layout extracted
- signoff: ldo_servo, ldo_bias: simulated from the SPICE netlist, with no layout extracted
- signoff: ldo_ls, ldo_enable, ldo_bias, ldo_servo, ldo_ea and 3 more: simulated from the SPICE netlist, with no layout extracted
- signoff: stretch row crossover, missed on the schematic: 4.9306 MHz (at least 5) at ff_highrc_hot; 12 values from 4.9306 to 9.0104, 1 outside
- signoff: bench burst: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- signoff: bench codestep: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- signoff: bench psrr: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- signoff: bench loop: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- The operating point came from ngspice's transient fallback in 11 runs: burst at fs_cold, codestep at fs_cold, loop at ff_hot_4v5, loop at ff_hot_5v5, loop at sf_cold, loop at sf_hot, loop at ss_lowrc_hot, psrr at ff_hot_4v5_vdd_4.5, psrr at ff_hot_5v5_vdd_4.5, psrr at fs_hot_vdd_4.5, psrr at ss_lowrc_hot_vdd_4.5. Their figures stand as printed, and doc/failures.md (Operating point) gives what is known of the cause.

tools/corners_table.py wrote this file from the run `signoff run corners/crossings.toml -j 3 --out build/signoff/crossings` of 2026-12-21 09:46 UTC (exit status 0, PASS), commit 0cf6d62, on the netlists that signoff labels configured and schematic. corners/crossings.toml gives ldo_core from its extraction and every other block from its schematic.
