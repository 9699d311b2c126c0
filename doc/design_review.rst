Design review
=============

The plan was reviewed before any design work by reading alone, against the specification and its limits. Every fault below was shown with a concrete case and the plan was changed before the circuits were drawn. A second reading of the plan added the cases E1 and E2, the review of the first circuits added E3, and the review of the drawn core and the model added L1 to L5. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A servo Miller capacitor from VTAP to PBIAS cannot split the poles, because gm_M0·R_tap is only 2 to 9. Its right-half-plane zero lands below the servo crossover and the margin falls under 5° at tt and ss_cold.
     - Blocks servo_stability
     - The servo is a two-stage Miller op amp of its own with a PMOS input pair, driving an NMOS follower into the string. PBIAS is outside the servo loop.
     - servo bench: Tian probe on VTAP at the op amp input, trims 0000, 1000 and 1111, every corner, and a 10 mV VREF step that must ring down.
   * - DR2
     - The same capacitor carried VIN ripple into the tap, and every DAC unit followed it. PSRR was 11 to 17 dB at 100 kHz.
     - Blocks psrr
     - PBIAS, PCAS and every PMOS current-source gate are referred to VIN only. Their wire loads are shielded with VIN.
     - psrr bench: codes 11111 and 00000 and the ripple of I_R1 per volt of VIN.
   * - DR3
     - The inner loop through Cc (VOUT, cascode, EAOUT, buffer, PGATE, pass device) crossed far above the PGATE and cascode poles at 2.5 mA and oscillated near 25 to 65 MHz.
     - Blocks stability and burst
     - PGATE pole of 100 MHz or more, cascode gm about ten times gm1, and a pad capacitor on EAOUT to VIN that holds Cc/C_EAOUT between 1 and 5.
     - loop bench: probe at PGATE as well as VFB, margin at every 0 dB crossing, gain margin, no-load margin. burst bench: ringing above 10 MHz.
   * - DR4
     - A probe at the VOUT end of R1 left C_ff closed and measured 1/(s·R1·C_ff), about 90° on every case.
     - Blocks stability, flat_loop and crossover
     - VFB, the common top of R1 and C_ff, is a port of ldo_core and ldo_ea. The loop bench opens VFB and PGATE and places the leaf cells itself.
     - tests/test_bench_netlists.py holds the loop bench equal to spice/ldo.spice apart from the probes. ``make dr4`` reruns the loop at tt with C_ff doubled and with Cc halved. Against 8.28 to 8.46 MHz at VFB (0.5 and 2.5 mA, three codes), doubling C_ff gave 8.79 to 8.91 MHz (5 to 6% up) and halving Cc gave 14.1 to 16.0 MHz (1.7 to 1.9 times), with the margin down to 26 to 37°. Schematic, make dr4 and the loop bench, 2026-12-19, run before the VREF soft start was added to ldo_ea; with it the nominal crossover at tt moved from 8.28 to 8.27 MHz, and make dr4 was not rerun.
   * - DR5
     - Unit mismatch at L = 4 µm was about 3% a unit, ten times the budget, which left almost no margin on accuracy.
     - Costs accuracy margin, fails accuracy_stretch
     - DAC units, M0 and the NMOS mirror are about 40 µm long, as devices in series. The start-up time counts their gate capacitance.
     - accuracy bench: I_R1/I_R0 at code 11111 printed for every sample, with a project row on its spread.
   * - DR6
     - The crossover at ss_hot fell to 0.56 to 0.67 of tt, below the 5 MHz stretch.
     - Minor (stretch row)
     - Target at tt raised to 8.5 to 9 MHz within the limits of DR3.
     - loop bench at ss_hot, both loads.
   * - DR7
     - At ss, -40 °C, VIN 5.5 V and VCCD 1.62 V the level shifter latch is 37 times stronger than its pull-down, and no locked corner holds that pair.
     - Blocks the main function at a legal supply pair
     - ldo_ls pull-downs sized for at least twice the strength needed there.
     - level bench held by the project row level at ss_cold with VIN 5.5 V.
   * - DR8
     - Unit mismatch and inner-loop gain both peak at ff and -40 °C, which no planned corner reached.
     - Costs margin that no row would show
     - The corner ff_cold is locked.
     - Every row runs at ff_cold.
   * - DR9
     - The buffer current source has only the pass device's V_SG across it at light load and ff_hot, and leaves saturation, so VOUT rises at no load.
     - Costs margin, blocks no-load regulation
     - The buffer source has a low-V_ov bias of its own.
     - power bench prints the no-load output error beside the current. function bench at every corner, loop bench no-load margin.
   * - E1
     - With EN low the EA loses its bias and EAOUT floats low, so the buffer follower conducts from VIN to VSS, and a quick re-enable turns the pass device on hard before the EA is biased.
     - Breaks the disabled-current promise of the pin table, and VOUT can jump at enable
     - ldo_ea has an enable input and pulls EAOUT to VIN while disabled.
     - enable bench: rows disabled_current (VIN current after EN falls from 2.5 mA), disabled_output and reenable_overshoot (EN low for 0.5 µs, then high).
   * - E2
     - With VCCD absent both inputs of the EN level shifter are low and its latch keeps the last state, so the regulator can stay on, or start at random when VIN rises first.
     - Breaks EN low means off
     - ldo_enable detects VCCD in the VIN domain and forces EN_H low while VCCD is absent. Every ldo_ls latch powers up to OUT low and holds its low node with weak keepers.
     - level bench: rows vccd_loss and vin_first on EN_H. enable bench: VCCD collapsing during regulation and VIN ramping with VCCD absent, held by disabled_current and disabled_output on the whole circuit. The second case also found the code level shifters drawing 3.8 mA from VIN, fixed in ldo_ls.
   * - E3
     - At every code edge both outputs of a code level shifter were high for a few ns, both switches of a steering pair conducted, and the dump switch pulled the mirror input from 1.27 to 0.64 V. VOUT fell to 1.64 V on 00000 to 11111 and from 2.75 to 1.70 V on 01111 to 10000 before it settled. code_change read only the settling time and was met.
     - Breaks the program staircase, which moves the code by one at each pulse
     - Units steered away from the mirror run into a diode near the mirror input (ndump) and not into VSS. The level-shifter outputs follow the latch node on their own side, so both are low for a few ns and each pair opens before it closes.
     - staircase bench: the code walks 00000 up to 11111 and back one step at a time at 0.5 mA, and the project row code_staircase holds the largest excursion outside each step's two settled levels to 25 mV at every corner. The codestep bench prints the same excursion for its two steps.
   * - L1
     - If signoff/ldo.toml listed the parent cell ldo, the listing would hide the layout of ldo_core and every bench would run the schematic core under an extracted label.
     - Does not hold for this project, a hazard for later changes to the cell list
     - ldo.toml lists the leaf cells only, and the benches include spice/ldo.spice, so the layout key on ldo_core places its extraction wherever it is instanced. The simulated netlist is Magic's without the shorted dummies (make build/sim/ldo_core.spice), which signoff holds against the schematic and Magic's capacitance.
     - The summary line of every signoff sim of ldo.toml lists the blocks on their schematics, and ldo_core is not among them. The README table names the netlist of every figure.
   * - L2
     - A dummy stack with only its gate on VIN leaves its inner diffusions floating, so LVS keeps some 140 dummy devices, and an even array of 58 units has no centre cell for bit 0.
     - Blocks LVS and the centroid of bit 0
     - Every node of a PMOS dummy (gate, strip ends, cascode) is on VIN, and every node of a mirror or resistor dummy on VSS. The array is 3 x 21 inner cells in a ring of dummies, with bit 0 at the centre and every other group in mirrored pairs.
     - LVS of ldo_core in signoff/ldo_core.toml. layout/ldo_core.py asserts that every group's centroid is the centre cell.
   * - L3
     - One substrate tap leaves most of the 250 µm mirror rows and 64 µm PMOS stacks beyond the 15 µm latch-up reach of Magic's full rules.
     - Blocks zero DRC
     - VSS tap strips along every NMOS row and beside every tree column, and a VIN n-tap strip between every two PMOS columns. VSS is the only net on the substrate.
     - DRC of ldo_core in the kit's KLayout deck and in Magic's full rules, signoff/ldo_core.toml.
   * - L4
     - A model without an FB node and a lag on I_R1 settles a code change in 0.1 to 0.2 µs against about 1 µs on transistors, and a model with a feedback factor of one reads the burst 7 to 15% low.
     - Costs the model_agreement margin and the code-transition map
     - The model carries R1, C_ff and C_FB at FB and a first-order lag on I_R1 fitted from the core.
     - The model bench prints the model's settling of 00000 to 11111 and back beside the transistors' at every corner (settle_model_us and settle_transistor_us), 4 to 9% later than the transistors (signoff sim of commit 6809a83), and model_agreement holds the burst within 15%. make map prints the same two cells of the model's code-transition map beside the transistors' codestep at tt and ss_hot.
   * - L5
     - The core row (150 runs), the model bench, DRC, LVS, extraction and some 150 dummy devices in every extracted netlist add 6 to 9 minutes to a CI of 28 minutes on 8 cores.
     - Costs margin on the 30-minute aim
     - The core bench walks every code of a sample in one transient, dummies are drawn as shorted devices that LVS drops and are left out of the simulated netlist, and the benches use the KLU solver. The operating point still takes about 1,200 Newton iterations (doc/failures.md, Operating point).
     - The README records the bench times and the CI time of the run that made its table.
