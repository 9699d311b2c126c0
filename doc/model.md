# Verilog-A model

model/ldo.va is a continuous-time model of the whole regulator with the pins of the subcircuit ldo. OpenVAF compiles it without events (`make model`, into build/model/ldo.osdi), so code and enable are read through smooth thresholds at VCCD/2 and every state is a node. The model bench (`signoff sim signoff/ldo.toml model`) takes its parameters from block benches at the corner it runs at, then runs the write burst and the code step on the model and on the transistors. The same fits feed the model's own records, the code-transition map and the write-burst patterns (`make map`, `make bursts`).

## Equations

- Code map: V_OUT = V_REF·(1 + gain·(16 + code)/10·R1/R_tap) + offset, with R_tap moved 1.25 kΩ a trim step from its value at 1000. The mirror sinks the matching I_R1 from FB behind a first-order lag whose time constant falls as 1/sqrt(I), as a diode-loaded square-law gate does.
- FB node: R1 and C_ff from VOUT, C_FB to VSS, and the input device's gate capacitance to the amplifier's tail node. The tail node follows FB by about half and rises with the tail's copy of the pass current, so a load step couples into FB.
- Error amplifier: a transconductance into EAOUT, limited by the tail current through a tanh, with one pole and a zero (a near all-pass, its pole at 40 to 72 MHz over the corners), an output resistance and C_EAOUT. The tail is a fixed part and a share of the pass current, and gm follows it. Cc works into the cascode node, of conductance gm_cas, which conveys its current to EAOUT.
- Buffer: a square-law follower from EAOUT to PGATE, whose source gives i_buffer with its output conductance and saturates near VIN. The slew is i_buffer over C_PGATE. PGATE kicks the gate of the source through its drain capacitance, and that kick decays with its own time constant.
- Pass device: a square law with mobility reduction and channel-length modulation, into C_OUT, the load and the minimum load inside ldo_ea.
- EN low pulls EAOUT and PGATE to VIN and discharges VOUT.

## Parameters

Each block bench is a plain deck in benches/ and runs at the code of the burst (VOUT 3.55 V at 11111). The bias currents of the amplifier and the buffer are the I_R0 of the core bench, and the estimated wire loads of spice/ldo.spice are added to C_FB, C_EAOUT, C_PGATE and C_OUT.

| Bench | Analysis | Parameters |
|---|---|---|
| model_core.sp | core with ideal servo and error amplifier, FB held, code 00000 to 11111 and back, AC at FB | R1, R_tap, map gain and offset, mirror lag, core share of C_FB |
| model_ea.sp | ldo_ea loaded by the buffer and the pass device at 0.5 and 2.5 mA, AC from FB, from VOUT, into the tail node and into EAOUT | gm and its pole and zero, tail, output resistance and rest level, C_EAOUT, Cc and gm_cas, C_ff, gate capacitance to the tail node and its follow and rise, minimum load |
| model_buffer.sp | steps of EAOUT of 10 mV and 0.5 V at 2.5 mA | i_buffer, follower law, source conductance, kick, C_PGATE |
| model_pass.sp | ldo_pass driven by the buffer into ldo_cout at 0.5 and 2.5 mA, AC at PGATE and VOUT | k, V_T, mobility reduction, λ, C_OUT |

The fits are in ldomeas/fit.py: a first-order fit of a complex response (pole, and a zero of either sign), the slew and the 20 to 80% time constant of a step, the slow tail of a step, and the square-law lag of a stepped mirror.

## Results

The figures come from `signoff sim signoff/ldo.toml model --corner C` at each corner on commit 6809a83, five runs at once, and the clean-clone CI run of commit 0fd5fb7 read the same error at every corner. Each compares the transistors (extracted ldo_core, the other blocks on their schematics) with the model, its parameters from the same corner. The burst runs at code 11111, which the burst bench finds deeper than 00000 at every corner, and the undershoot is that of the write burst (0.5 to 2.5 mA, 100 ns edges). The settling is the worse of 00000 to 11111 and back at 0.5 mA, to within 1% of the target. The bench takes about 2 minutes a corner, about 100 s of it in the two transistor runs (122 s median in the CI run of commit 362e42d).

| Corner | Transistors (mV) | Model (mV) | Error (%) | Settling, transistors (µs) | Settling, model (µs) |
|---|---|---|---|---|---|
| tt | 15.92 | 14.93 | 6.2 | 1.073 | 1.145 |
| ss_cold | 14.23 | 13.55 | 4.8 | 1.100 | 1.148 |
| ss_hot | 24.61 | 23.57 | 4.2 | 1.475 | 1.565 |
| ff_cold | 10.68 | 9.80 | 8.2 | 0.788 | 0.856 |
| ff_hot | 19.05 | 17.86 | 6.2 | 1.139 | 1.239 |

The CI run of commit 362e42d read the same undershoots to 0.01 mV and model_agreement from 4.18 to 8.13%. In that run the core bench of the model stepped the code with a behavioural source whose edges a time step spanned, and the fitted mirror lag came out about 5% shorter, so the model settled within 4% of the transistors. With a pulse source (doc/failures.md, Model) it settles 4 to 9% later than the transistors, latest at ff_hot and ff_cold on the step back to 00000.

The model starts a code step 50 to 100 ns before the transistors, because it has no level shifters or steering switches. In the burst it reads 4 to 8% low at every corner. Its EAOUT moves about 2% more than the transistors' in the first 30 ns of the ramp, and its FB deviates less from β times the VOUT dip early in the ramp, by 0.3 mV at tt (model bench on the schematic core, commit dcdc090). The Model section of the design failures lists what was found and mended on the way.

The planted fault buffer_source_tenth (the buffer's source drawn 22 µm wide in place of 220 µm) moves the model's buffer through its block bench. At tt the fitted source current falls from 111 µA to 11.2 µA, the kick of the source's gate is no longer seen (the small step is then one pole), and the gate slew i_buffer/C_PGATE from about 220 to 27 V/µs. The write burst barely moves (15.71 mV on the transistors, model 5.6% low), because the follower pulls PGATE down on a load step and the source only lifts it on a release. The row pgate_pole (the PGATE pole of the buffer bench, at least 100 MHz) fails at every corner (64 to 92 MHz against 237 to 318 MHz), and the loop bench reads a phase margin of 37.3° at tt. The row is read at 2.5 mA, the heavier load. A copy of the buffer bench at 0.5 mA, run by `signoff sim` at every corner without the fault, reads 250 to 344 MHz.

## Code-transition map

The model alone runs the settling of every code change at 0.5 mA, at tt and at ss_hot, the corner of the slowest code step in the model bench (Results, above). `make map` runs it on two cores in under 3 minutes. Every figure in this section is a model figure unless its column says transistors.

- Each corner fits the model once from the model bench's block benches at that corner (on the schematic cells with the extracted ldo_core, as signoff supplies them), then runs 32 transients on that card, one for each start code. A transient holds its start code for 4 µs, then steps out to every other code and back to the start code, 4 µs a hold.
- A cell is the time from the code pins' crossing of VCCD/2 to VOUT's last exit from a band of 1% of the new code's target (2.0 V + 50 mV x code), the code_change row's definition. The pins, sources and 0.5 mA load are those of the codestep bench.
- Every hold must end inside its band and with VOUT moving less than a tenth of the band over its last microsecond, or the run fails. The steps back to the start code read the same as the cells of the other transients to 0.1 ns.
- The map is written to build/map/code_map_tt.csv and code_map_ss_hot.csv (rows are the start code, columns the new code, µs).
- The transistors' code step is the codestep bench, run by the same target at the same corner through `signoff sim` on the same netlists. Its settle_us is the worse of its two steps.

The figures are from `make map` on commit 6809a83.

| Corner | Worst cell (µs) | Worst cell, from and to | Median cell (µs) | 00000 to 11111, model (µs) | 00000 to 11111, transistors (µs) | 11111 to 00000, model (µs) | 11111 to 00000, transistors (µs) | codestep.settle_us, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 1.145 | 11111 to 00000 | 0.760 | 0.904 | 0.879 | 1.145 | 1.073 | 1.073 |
| ss_hot | 1.565 | 11111 to 00000 | 1.038 | 1.235 | 1.204 | 1.565 | 1.475 | 1.475 |

The slowest cells are the large falls to low codes. They end in the narrowest band (20 mV at 00000), and the mirror's lag is longest there, because its time constant grows as 1/sqrt(I_R1). Single steps are the fastest cells, with medians of 0.27 µs up and 0.25 µs down at tt.

The model settles 2.6 to 6.7% later than the transistors on both steps at both corners. On an earlier commit (9c1fd68) the transistors' code step at ss_hot read 1.608 µs up, because its operating point came from ngspice's 10 µs transient fallback and VOUT was still 17 mV low when the code stepped. The configurations now give the fallback 40 µs, and the step reads 1.204 µs up and 1.475 µs down.

![Code map at tt](img/code_map_tt.png)

![Code map at ss_hot](img/code_map_ss_hot.png)

## Write-burst patterns

`make bursts` runs 1,000 write bursts on the model at tt and at ss_hot, as one transient of 14.7 ms at each corner, with the model fitted at that corner as for the map. It takes under 4 minutes on two cores. Every figure in this section is a model figure.

- Each burst steps the load from 0.5 to 2.5 mA and back with 100 ns edges, as in the burst bench. Its length is drawn uniformly from 0.5 to 10 µs and the gap from the last release to its step from 6 to 13 µs, by numpy's default_rng with seed 1, so both corners run the same pattern.
- Each burst has its own code, drawn uniformly from 00000 to 11111 and applied 5 µs ahead of its step, which is more than three times the slowest cell of the map. The run fails if VOUT still moves when the load steps (by more than 0.01% of the target over the last 1.25 µs).
- The undershoot is the burst row's, the level over the 200 ns before the step less the lowest VOUT up to the release.
- The settling after a step is read up to the release, and after a release up to the next code change. The 1% band of code_change is wider than the model's dip at every code, so these are read to within 0.1% of the code's target, around the level that VOUT holds at the close of the window. An edge whose window closes with VOUT still moving would count as unsettled.
- Each burst's figures go to build/bursts/bursts_tt.csv and bursts_ss_hot.csv.

The figures are from `make bursts` on commit 6809a83. Bursts are numbered from 0 in the order of the pattern.

| Corner | Figure | Worst | Burst and code of the worst | Bursts within 0.1% of the worst | Edges not settled |
|---|---|---|---|---|---|
| tt | undershoot | 14.93 mV | 764, 11111 | 37, every burst at 11111 | |
| tt | settling after a step | 0.132 µs | 908, 00000 | 22, every burst at 00000 | 0 |
| tt | settling after a release | 0.134 µs | 252, 00000 | 22, every burst at 00000 | 0 |
| ss_hot | undershoot | 23.57 mV | 631, 11111 | 37, every burst at 11111 | |
| ss_hot | settling after a step | 0.155 µs | 668, 00000 | 21 of the 22 bursts at 00000 | 0 |
| ss_hot | settling after a release | 0.158 µs | 361, 00000 | 22, every burst at 00000 | 0 |

The pattern does not move these figures. The undershoot follows the code alone, from 12.73 mV at 00000 to 14.93 mV at 11111 at tt (19.14 to 23.58 mV at ss_hot), figures of the same pattern on commit 9c1fd68, and the bursts of one code agree within 0.033 mV, so the worst burst of each figure is only one of many that tie within the solver's noise. Every gap is at least 6 µs and every burst at least 0.5 µs long, against about 0.16 µs of settling, so no edge meets the recovery from the one before. The model reads the write burst 4 to 8% below the transistors at every corner (Results, above).

![Deepest undershoot of the pattern](img/bursts_worst.png)

The pictures are written by the two targets (tools/model_records.py).
