# Verilog-A model

model/ldo.va is a continuous-time model of the whole regulator with the pins of the subcircuit ldo. OpenVAF compiles it without events (`make model`, into build/model/ldo.osdi), so code and enable are read through smooth thresholds and every state is a node. The model bench (`signoff sim signoff/ldo.toml model`) fits its parameters from block benches at the corner it runs at, at both burst codes, then runs the write burst, the code step, the loop at VFB, the rejection and the start-up on the model and on the transistors. The same fits feed the model's own records, the code-transition map and the write-burst patterns (`make map`, `make bursts`), and the fitted card of every corner is committed in model/cards.

A sixteenth pin, VFB, is the top of R1 and C_ff. It may be left off the instance, and the model then ties it to VOUT. A loop bench connects it and opens it with its Tian probe, as it opens the transistors' VFB.

## Equations

- Code map: V_OUT = V_REF·(1 + gain·(16 + code)/10·R1/R_tap) + offset, with R_tap moved 1.25 kΩ a trim step from its value at 1000.
- Mirror lag: the target I_R1 passes a first-order lag of the steering switches and unit drains (tau_switch), then the mirror's own lag, whose time constant goes as I^-n (tau_mirror at i_mirror, exponent n). Both are fitted over an up and a down step, so the time constants at 16 µA and at 47 µA both come from the core.
- I_R1 ripple: VIN reaches the mirror's current through a capacitance with a pole, read at code 00000 and scaled with the units steered into the mirror.
- FB node: R1 and C_ff from VFB, C_FB to VSS, and the input device's gate capacitance to the amplifier's tail node. The tail node follows FB by about half and rises with the tail's copy of the pass current, so a load step couples into FB. The copy is copy_sat·tanh((I_pass - copy_shift)/copy_knee), the line through the copy at 0.5 mA with its small-signal slope there and a knee far above the loads: at 0.5 mA it grows about as fast as the pass current or faster, and over a 100 ns load step it follows that slope, while its limiter flattens it at DC to a fifth of it by 2.5 mA. The tail node rises as the log of the tail current, the pair being in weak inversion, so early in a load step it rises faster than the chord between the two loads. On that chord the model read the burst 16% low at tt.
- Error amplifier: a transconductance into EAOUT, limited by the tail current through a tanh, with one pole and a zero (a near all-pass, its pole at 40 to 72 MHz over the corners), an output resistance and C_EAOUT. The tail is a fixed part and a share of the pass current, and gm follows it. Cc works into the cascode node, of conductance gm_cas, which conveys its current to EAOUT. EAOUT also takes a share of the tail's copy (tail_gain), because the folded branches do not cancel the tail's common mode exactly. With VOUT held, that closes a loop through PGATE and the pass device, which made the output impedance read on the amplifier bench negative at ss_cold and ff_cold (0.5 mA, code 00000). The bench records the copy's current in its impedance and tail runs, the model bench takes the path out of the impedance to fit the output resistance and C_EAOUT, and the model puts it back as tail_gain.
- Buffer: a square-law follower from EAOUT to PGATE, whose source gives i_buffer with its output conductance and saturates near VIN. The slew is i_buffer over C_PGATE. PGATE kicks the gate of the source through its drain capacitance, and that kick decays with its own time constant.
- Pass device: a square law with mobility reduction and channel-length modulation, into C_OUT, the load and the minimum load inside ldo_ea.
- Enable: EN read against VCCD/2, and held off while VCCD is below the detector's 1.0 V or VIN below the 4.0 V at which the reference branch conducts. Disabled, the model pulls EAOUT and PGATE to VIN and discharges VOUT.
- Sinks: the mirror and the minimum load fade out below 0.2 V of drain voltage, so they cannot pull FB or VOUT below VSS.

Parameters that move with the code have a low and a high value, fitted at V_OUT 2.0 V (code 00000) and 3.55 V (code 11111). The model interpolates them in the V_OUT that the mirror's current sets, so that a code step moves them with I_R1 and not at the pins' edge, and holds them at the fitted values outside that span. The pass device moves most: at tt k_pass is 9.31 mA/V² at 00000 and 11.65 mA/V² at 11111, because its channel-length modulation is not linear over V_SD of 1.45 to 3.0 V.

## Parameters

The core bench runs once. The amplifier, buffer and pass benches run at code 00000 (VOUT 2.0 V, I_R1 16 µA) and at code 11111 (3.55 V, 47 µA), each in a folder of its own. The bias currents of the amplifier and the buffer are the I_R0 of the core bench, and the estimated wire loads of spice/ldo.spice are added to C_FB, C_EAOUT, C_PGATE and C_OUT.

| Bench | Analysis | Parameters |
|---|---|---|
| model_core.sp | core with ideal servo and error amplifier, FB held, code 00000 to 11111 and back, AC at FB and from VIN | R1, R_tap, map gain and offset, mirror lag, I_R1 ripple, core share of C_FB |
| model_ea.sp | ldo_ea loaded by the buffer and the pass device at 0.5 and 2.5 mA, AC from FB, from VOUT, into the tail node and into EAOUT | gm and its pole and zero, tail, the tail's copy of the pass current and its slope at 0.5 mA, output resistance without the copy's loop and rest level, the tail-to-EAOUT gain, C_EAOUT, Cc and gm_cas, C_ff, gate capacitance to the tail node and its follow and rise, minimum load |
| model_buffer.sp | steps of EAOUT of 10 mV and 0.5 V at 2.5 mA | i_buffer, follower law, source conductance, kick, C_PGATE |
| model_pass.sp | ldo_pass driven by the buffer into ldo_cout at 0.5 and 2.5 mA, AC at PGATE and VOUT | k, V_T, mobility reduction, λ, C_OUT |

Every parameter of the amplifier, buffer and pass benches is fitted at both codes, except the capacitances (C_ff, C_FB, C_gs, C_EAOUT, Cc, C_PGATE, C_OUT), which move by less than 1% and are averaged. The fits are in ldomeas/fit.py: a first-order fit of a complex response (pole, and a zero of either sign), the slew and the 20 to 80% time constant of a step, the slow tail of a step, and the lag of a stepped mirror.

## Fitted cards

`make cards` runs the model bench at the five corners, two at a time, and tools/model_cards.py writes the card of each corner to model/cards/CORNER.spice, with the netlists it was fitted on, its model_agreement and its code step in the comment lines at its head. It also sets the defaults of model/ldo.va to the tt card. A card is used as

```
.include model/cards/tt.spice
NDUT VIN VCCD VSS VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT ldo_model
```

with `pre_osdi build/model/ldo.osdi` in the control section. The committed cards were written by `make cards` with the circuits of commit 1f19d28 (buffer source at 70 µA) and the model and amplifier bench committed with them, ldo_core from its extraction and the other cells from their schematics. Their model_agreement reads 3.7 to 11.4% over the five corners. They must be written again once the circuits change.

## Results

The figures come from `signoff sim signoff/ldo.toml model --corner C` at every corner, run by `make cards` on the circuits of commit 1f19d28 with the model and amplifier bench of commit 2dffec8 (2026-12-21). Each compares the transistors (ldo_core from its extraction, every other block from its schematic; signoff labels the row schematic) with the model at the same corner. The undershoot is that of the write burst (0.5 to 2.5 mA, 100 ns edges), and model_agreement is the worse of the two codes.

| Corner | 00000, transistors (mV) | 00000, model (mV) | 00000, error (%) | 11111, transistors (mV) | 11111, model (mV) | 11111, error (%) | model_agreement (%) |
|---|---|---|---|---|---|---|---|
| tt | 22.88 | 23.29 | 1.79 | 22.17 | 24.70 | 11.38 | 11.38 |
| ss_cold | 20.95 | 21.05 | 0.49 | 21.00 | 22.77 | 8.43 | 8.43 |
| ss_hot | 26.10 | 28.70 | 9.98 | 25.85 | 25.44 | 1.60 | 9.98 |
| ff_cold | 19.02 | 17.35 | 8.79 | 18.77 | 19.37 | 3.24 | 8.79 |
| ff_hot | 24.59 | 25.37 | 3.14 | 22.73 | 23.58 | 3.75 | 3.75 |

The model reads the burst within 11.4% at both codes and every corner, high at eight of the ten points and low at ff_cold, code 00000, and at ss_hot, code 11111. Its worst, 11.38% at tt and code 11111, leaves 3.6 points to the 15% limit, so the row is met with less margin than with the model before the tail's copy was taken as its slope (3.4 to 7.9% low on the circuits of commit 9ee2f2a, before the copy was rebuilt as a saturated finger of the pass device): the copy now carries the step, and how fast its limiter acts within a load step is not modelled (doc/failures.md, Model).

The code step is 00000 to 11111 and back at 0.5 mA, settling to within 1% of the target.

| Corner | Up, transistors (µs) | Up, model (µs) | Down, transistors (µs) | Down, model (µs) |
|---|---|---|---|---|
| tt | 0.885 | 0.846 | 1.058 | 1.073 |
| ss_cold | 0.964 | 0.917 | 1.078 | 1.091 |
| ss_hot | 1.201 | 1.159 | 1.464 | 1.485 |
| ff_cold | 0.661 | 0.625 | 0.777 | 0.787 |
| ff_hot | 0.885 | 0.846 | 1.138 | 1.159 |

The bench also prints, beside the transistors' figures, the loop at VFB (code 11111, 2.5 mA, the loop bench's Tian probe), the PSRR at 100 kHz (code 11111, 2.5 mA, VIN 4.5 V) and the start-up from EN (code 11111, 1 mA, to within 1% of 3.55 V). These are printed and gate nothing.

| Corner | Crossover, transistors (MHz) | Crossover, model (MHz) | Margin, transistors (°) | Margin, model (°) | PSRR, transistors (dB) | PSRR, model (dB) | Start-up, transistors (µs) | Start-up, model (µs) |
|---|---|---|---|---|---|---|---|---|
| tt | 8.70 | 8.47 | 66.6 | 69.0 | 38.6 | 35.3 | 5.43 | 1.02 |
| ss_cold | 9.74 | 9.52 | 66.2 | 68.6 | 37.6 | 34.3 | 6.38 | 1.08 |
| ss_hot | 5.84 | 5.77 | 69.6 | 71.1 | 36.9 | 33.9 | 7.14 | 1.40 |
| ff_cold | 12.53 | 12.40 | 63.6 | 66.3 | 39.7 | 36.6 | 4.15 | 0.76 |
| ff_hot | 7.80 | 7.71 | 66.2 | 68.4 | 39.7 | 36.3 | 6.10 | 1.05 |

- The loop agrees within 2.7% in crossover and 2.7° in margin at every corner.
- The model's PSRR is 3.0 to 3.3 dB worse. At 100 kHz the transistors' rejection is set by the ripple of I_R1. The model carries the core's own ripple path, from the core bench with its servo ideal, and none of the servo's share, which a first-order term cannot carry (doc/failures.md, Model).
- The model starts up 4.1 to 5.7 µs sooner. It has no bias start-up, no kick and release of the reference branch, no settling of PBIAS, no RDY hold and no soft start, so its VOUT rises as soon as the mirror's lag lets it, and its start-up time is no estimate of the transistors'.

The planted fault buffer_source_tenth (the buffer's source drawn 14 µm wide in place of 140 µm) moves the model's buffer through its block bench. The buffer bench prints the current of the buffer's source as buffer.slew_current_ua, the current that the model takes as i_buffer for its gate slew, and the row buffer_slew holds it at 55 µA or more. The row was set at half of the 110 µA source, and the source now carries 70 µA, so that the quiescent current holds 600 µA at the crossing ss, low R, -40 °C (doc/failures.md, Crossed corners). Clean, it reads 69.3 to 71.1 µA over the five corners, with pgate_pole 204 to 283 MHz (buffer bench in the clean-clone CI of commit 2552b98, schematic buffer and pass device). A fault names one row, so the patch stands twice in signoff/ldo.toml, as buffer_source_tenth for buffer_slew and as buffer_source_tenth_pole for pgate_pole.

## Code-transition map

The model alone runs the settling of every code change at 0.5 mA, at tt and at ss_hot, the corner of the slowest code step in the model bench (Results, above). `make map` runs it on two cores in about 3 minutes. Every figure in this section is a model figure unless its column says transistors.

- Each corner fits the model once from the model bench's block benches at that corner, at both burst codes, then runs 32 transients on that card, one for each start code. A transient holds its start code for 4 µs, then steps out to every other code and back to the start code, 4 µs a hold.
- A cell is the time from the code pins' crossing of VCCD/2 to VOUT's last exit from a band of 1% of the new code's target (2.0 V + 50 mV x code), the code_change row's definition. The pins, sources and 0.5 mA load are those of the codestep bench.
- Every hold must end inside its band and with VOUT moving less than a tenth of the band over its last microsecond, or the run fails. The steps back to the start code read the same as the cells of the other transients to 0.1 ns.
- The map is written to build/map/code_map_tt.csv and code_map_ss_hot.csv (rows are the start code, columns the new code, µs).
- The transistors' code step is the codestep bench, run by the same target at the same corner through `signoff sim` on the same netlists. Its settle_us is the worse of its two steps.

The figures are from `make map` on the tree of commit 2dffec8 (2026-12-21), ldo_core from its extraction and every other cell from its schematic, for the fits and for the transistors' code step.

| Corner | Worst cell (µs) | Worst cell, from and to | Median cell (µs) | 00000 to 11111, model (µs) | 00000 to 11111, transistors (µs) | 11111 to 00000, model (µs) | 11111 to 00000, transistors (µs) | codestep.settle_us, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 1.073 | 11111 to 00000 | 0.721 | 0.846 | 0.885 | 1.073 | 1.058 | 1.058 |
| ss_hot | 1.485 | 11111 to 00000 | 0.988 | 1.159 | 1.201 | 1.485 | 1.464 | 1.464 |

The slowest cells are the large falls to low codes. They end in the narrowest band (20 mV at 00000), and the mirror's lag is longest there, because its time constant grows as I_R1^-0.6. Single steps are the fastest cells, with medians of 0.27 µs up and 0.26 µs down at tt (0.36 and 0.37 µs at ss_hot).

The model settles 3.5 to 4.4% sooner than the transistors going up and 1.4% later going down, at both corners. On an earlier commit (9c1fd68) the transistors' code step at ss_hot read 1.608 µs up, because its operating point came from ngspice's 10 µs transient fallback and VOUT was still 17 mV low when the code stepped. The configurations now give the fallback 40 µs.

![Code map at tt](img/code_map_tt.png)

![Code map at ss_hot](img/code_map_ss_hot.png)

## Write-burst patterns

`make bursts` runs 1,000 write bursts on the model at tt and at ss_hot, as one transient of 14.7 ms at each corner, with the model fitted at that corner as for the map. It takes about 5 minutes on two cores. Every figure in this section is a model figure.

- Each burst steps the load from 0.5 to 2.5 mA and back with 100 ns edges, as in the burst bench. Its length is drawn uniformly from 0.5 to 10 µs and the gap from the last release to its step from 6 to 13 µs, by numpy's default_rng with seed 1, so both corners run the same pattern.
- Each burst has its own code, drawn uniformly from 00000 to 11111 and applied 5 µs ahead of its step, which is more than three times the slowest cell of the map. The run fails if VOUT still moves when the load steps (by more than 0.01% of the target over the last 1.25 µs).
- The undershoot is the burst row's, the level over the 200 ns before the step less the lowest VOUT up to the release.
- The settling after a step is read up to the release, and after a release up to the next code change. The 1% band of code_change is wider than the model's dip at every code, so these are read to within 0.1% of the code's target, around the level that VOUT holds at the close of the window. An edge whose window closes with VOUT still moving would count as unsettled.
- Each burst's figures go to build/bursts/bursts_tt.csv and bursts_ss_hot.csv.

The figures are from `make bursts` on the tree of commit 2dffec8 (2026-12-21), the model fitted with ldo_core from its extraction. Bursts are numbered from 0 in the order of the pattern.

| Corner | Figure | Worst | Code of the worst | Bursts within 0.1% of the worst | Edges not settled in their window |
|---|---|---|---|---|---|
| tt | undershoot | 24.695 mV | 11111 | 37, at 11111 | |
| tt | settling after a step | 0.425 µs | 00000 | 21, at 00000 | 54 |
| tt | settling after a release | 0.438 µs | 00000 | 22, at 00000 | 3 |
| ss_hot | undershoot | 28.703 mV | 00000 | 22, at 00000 | |
| ss_hot | settling after a step | 0.527 µs | 00000 | 20, at 00000 | 68 |
| ss_hot | settling after a release | 0.538 µs | 00000 | 20, at 00000 | 27 |

The undershoot follows the code alone and equals the model bench's at both codes (24.70 mV at 11111 at tt, 28.70 mV at 00000 at ss_hot), and the bursts of one code agree within 0.1%, so the worst burst of each figure is only one of many that tie. The model reads the write burst within 11.4% of the transistors at every corner and both codes (Results, above).

The settling is not a figure to rely on. The model settles to within 0.1% in 0.42 µs after the step and 0.44 µs after the release at tt, code 00000, against 0.33 and 0.37 µs for the transistors' write burst, and at code 11111 in 0.35 and 0.36 µs against 0.18 and 0.24 µs (model bench's burst runs, tt). The model's copy of the pass current into the amplifier's tail follows its slope at 0.5 mA up to 2.5 mA, where the transistors' copy has flattened, so its loop through PGATE and the tail is stronger there and leaves a slow tail. Bursts shorter than about 1 µs (54 at tt, 68 at ss_hot) are released before VOUT settles, and after 3 releases at tt and 27 at ss_hot VOUT still moves when the next code change comes 1 µs or more later. The earlier model, whose copy followed the chord between the two loads, settled in 0.13 to 0.16 µs, faster than the transistors.

![Deepest undershoot of the pattern](img/bursts_worst.png)

The pictures are written by the two targets (tools/model_records.py).
