# ldo_core layout

ldo_core (M0, the DAC, the NMOS mirror, R0, the trim string, R1 and the trim tree) is drawn as one flat common-centroid cell by layout/ldo_core.py, a klayout.db script. `make gds` runs it with $PYTHON_EXE and writes build/gds/ldo_core.gds, then draws doc/img/core_layout.png from that GDS. The GDS is never committed. The schematic stays spice/ldo_core.spice, unchanged, and signoff/ldo_core.toml holds DRC, LVS, extraction and the row accuracy_core on the extracted netlist.

![ldo_core](img/core_layout.png)

The cell is 366 x 267 µm (97,800 µm²). From top to bottom it holds the PMOS unit array, the steering pairs, the mirror and the resistor array, with the trim tree at the right end of the resistors. A column of met3 lines on the left (VIN, PBIAS, PCAS, nin, VSS, FB) joins the blocks. The plan estimated about 50,000 µm². Most of the difference is the dummy ring (52 of the 115 PMOS cells), the two routing channels of the resistor array and the tree beside it, all kept plain so that the first floor plan was clean. The resistor row with the tree beside it sets the width, 70 µm more than the PMOS array and the mirror rows, so a later floor plan could move the tree up beside the mirror.

## Unit cells

The script draws a few cells once and places them. The number of devices in series in a unit (STACK) and in a mirror finger (FINGER_SERIES), the unit W and L and the other device sizes are constants at its top. The moves of the schematic between three and four devices a unit, between unit widths of 3, 1.5 and 2 µm, and between two and three devices a finger each changed only those lines.

| Cell | Contents | Size (µm) |
|---|---|---|
| pmos_unit | four PMOS W = 2, L = 20 as parallel strips under one gate, linked in series by li, and the cascode W = 1, L = 1 above the last strip; an n-tap strip on its left | 12.7 x 24.6 |
| pmos_m0 | the same stack with its drain tied to its gate (PBIAS), and the cascode drawn as a VIN dummy | 12.7 x 24.6 |
| pmos_dummy | the same geometry with every node, gate and cascode on VIN | 12.7 x 24.6 |
| steer_pair | the two steering NMOS W = 0.5, L = 2 on one diffusion, nin on top, the unit drain in the middle, ndump below | 2.4 x 5.35 |
| tree_pair | the same pair at W = 1, L = 0.5, one node of the trim tree | 2.9 x 2.35 |
| res_unit | one res_high_po, w = 2.85, l = 42.6, with the kit's own head and contact pattern | 2.85 x 46.76 |

The mirror fingers, the mirror cascodes, the cascode bias (XNCA, XNCB), the dump diode XND and its standing-current source XNDK are drawn in place, because each appears once or in one row only. XNDK is a PMOS, so it sits in the array well beside the edge tap, with its gate on the PBIAS bus of the first inner row and its drain on a met1 riser down to the ndump bus.

## PMOS array

The 58 units sit in 3 x 21 inner cells with a ring of dummies, 5 x 23 cells in all. Bit 0 takes the centre cell. Every other group is placed in pairs of cells mirrored about the centre, so its centroid is the centre, and the pairs are dealt out nearest first in proportion to the group sizes, so every group spans every radius. The mirror-cascode bias unit (XUC with its cascode XUCK) is alone, so it takes a corner with an inner dummy opposite, and its centroid is not the centre. The five inner dummies fill the rest.

```
D D D D D D D D D D D D D D D D D D D D D D D
D D 4 3 2 F F F 4 2 F 4 3 4 F 1 M 3 M 4 F D D
D C M F 4 4 4 3 M M F 0 F M M 3 4 4 4 F M D D
D D F 4 M 3 M 1 F 4 3 4 F 2 4 F F F 2 3 4 D D
D D D D D D D D D D D D D D D D D D D D D D D
```

M is M0, F the fixed 16, 4 to 0 the code bits, C the cascode bias and D a dummy.

- The cascode stays in the unit cell, and the cascode drain leaves on its own met3 track down the column to its steering pair under the array. XUC's track runs on to the mirror cascode gates (ncas).
- PBIAS, PCAS and VIN are met2 buses along every row. An n-tap strip on VIN runs between adjacent columns and at the right edge, so no p-diffusion lies more than about 6 µm from a tap.
- A dummy has its gate, both cascode nodes and every strip node on VIN, so LVS drops it as a shorted device.

## Steering band

The 47 steering pairs stand under their columns, one under each drain track. Their upper gates go up to the met2 buses B4 to B0 and VIN (the fixed units), their lower gates down to BB4 to BB0 and VSS. Between them run the nin and ndump buses, and a VSS tap strip runs below the band.

## Mirror

The two series levels of the unity mirror are separate rows, each with its twelve fingers in the order ABBA ABBA ABBA (A input, B output) and a dummy finger at each end. Every finger is linked by met1 to the same finger one level down, over the tap strip between the levels. The cascode row above holds the eight cascodes (W = 10, L = 1) in the order ABBA ABBA with a dummy at each end, and beside it XNCB, XNCA and the dump diode XND. A VSS tap strip runs along every row, and the mirror dummies have every terminal on VSS.

## Resistor array

The 92 units and two dummy strips stand in one row of 94 parallel strips at 3.33 µm pitch. The trim string fills the 30 outer strips on each side, every step as two mirrored pairs of its four parallel units. R0 (22 units) and R1 (10 units) share the 32 middle strips, with R1 interleaved through R0 and mirrored about the centre. R1, R0 and every trim step therefore have their centroid at the array centre, so R1 and R_tap share it at every trim code. The dummy strips have both ends on VSS.

Each strip end rises on met1 to a met2 track in the channel above or below the array. The taps run on their own tracks to the right end, where met3 lines take them to the first level of the tree. The tree is four columns of tree pairs, one column a level, with T and TB of each level on met1 lines beside the column and a VSS tap strip beside every column.

## Ports and probe nets

Every port is labelled on metal in the top cell: VIN, VSS, PBIAS, PCAS, nin and FB on the met3 column, B4 to B0 and BB4 to BB0 on their buses, T3 to T0 and TB3 to TB0 on the tree lines, VTOP and VFB on their tracks and VTAP on the tree output. These inner nets are labelled too, so benches can probe them on the extracted netlist and under a layout fault.

| Net | Where |
|---|---|
| nin | mirror input and gates, the steering nin bus |
| ndump | the steering ndump bus and XND |
| x1, x2 | the mirror level-2 drains (cascode sources) |
| ncas | the mirror cascode gates and the XUC drain |
| tap0 to tap14 | the trim taps, on their tracks at the tree |

The extraction also keeps the schematic names nca, ucs and s0_0 to s2_1, which carry no label.

## Checks and results

`signoff run signoff/ldo_core.toml --only drc,lvs,pex,faults` passes: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match with spice/ldo_core.spice, and the extraction (capacitance only, 2,837 wire capacitors beside 835 devices). The planted fault core_bit1_gates (the bit-1 steering pairs wired to the bit-2 gate buses) is caught by LVS.

The row accuracy_core runs benches/core.sp on the extracted netlist without its shorted dummies, with the servo and the error amplifier ideal. The clean-clone CI run of commit 362e42d (2026-12-20 17:06 UTC, `signoff run signoff/ldo_core.toml`, extracted layout, 30 fixed-seed samples a corner, verdict SIGNOFF PASS) gave:

| Corner | Worst error (%) | Sample | Median of 30 (%) |
|---|---|---|---|
| tt | 0.197 | 22 | 0.063 |
| ss_cold | 0.221 | 22 | 0.071 |
| ss_hot | 0.185 | 22 | 0.055 |
| ff_cold | 0.208 | 22 | 0.070 |
| ff_hot | 0.178 | 22 | 0.053 |

The limit is 3%.

## Simulation time

The first core bench swept the codes in a DC sweep. On the extracted netlist it fell back on gmin stepping at 28 of its 32 points and took about 110 s a run. The bench now walks the codes in a transient driven by pulse sources, and both configurations simulate Magic's netlist without the 303 shorted dummies, which carry no current and add no capacitance between nets (make build/sim/ldo_core.spice, tools/strip_dummies.py). signoff holds that netlist against the schematic and against the capacitance that Magic finds. A run of the core bench takes about 15 s, and an operating point of the whole regulator with the extracted core 8.2 s against 8.5 s with the schematic core and 13.2 s with the dummies kept (tt, code 11111).
