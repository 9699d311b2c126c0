# Verilog-A model

model/ldo.va is a continuous-time model of the whole regulator with the pins of the subcircuit ldo. OpenVAF compiles it without events (`make model`, into build/model/ldo.osdi), so code and enable are read through smooth thresholds at VCCD/2 and every state is a node. The model bench (`signoff sim signoff/ldo.toml model`) takes its parameters from block benches at the corner it runs at, then runs the write burst and the code step on the model and on the transistors.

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

The figures come from `signoff sim signoff/ldo.toml model --corner C -j 1` at each corner, on the circuits and model of commit dcdc090, two corners at a time on a machine shared with another sign-off. Each compares the schematic netlists with the model, its parameters from the same corner. The burst runs at code 11111, which the burst bench (`signoff sim signoff/ldo.toml burst`, same commit) finds deeper than 00000 at every corner by 0.3 to 2.1 mV, and the undershoot is that of the write burst (0.5 to 2.5 mA, 100 ns edges). The settling is the worse of 00000 to 11111 and back at 0.5 mA, to within 1% of the target. The run time is the wall time of the whole bench, about 100 s of it in the two transistor runs.

| Corner | Transistors (mV) | Model (mV) | Error (%) | Settling, transistors (µs) | Settling, model (µs) | Bench run time (s) |
|---|---|---|---|---|---|---|
| tt | 15.79 | 14.82 | 6.2 | 1.048 | 1.099 | 121 |
| ss_cold | 14.09 | 13.43 | 4.7 | 1.082 | 1.111 | 114 |
| ss_hot | 24.37 | 23.37 | 4.1 | 1.445 | 1.524 | 122 |
| ff_cold | 10.56 | 9.70 | 8.2 | 0.769 | 0.807 | 111 |
| ff_hot | 18.89 | 17.71 | 6.2 | 1.109 | 1.185 | 125 |

The model starts a code step 50 to 100 ns before the transistors, because it has no level shifters or steering switches, and then settles within 7% of their time, always a little later. In the burst it reads 4 to 8% low at every corner. Its EAOUT moves about 2% more than the transistors' in the first 30 ns of the ramp, and its FB deviates less from β times the VOUT dip early in the ramp, by 0.3 mV at tt. The Model section of the design failures lists what was found and mended on the way.

The model alone has not yet run the 32 x 32 code-transition settling map or the long write-burst patterns (signoff/pending).
