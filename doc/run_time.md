# Run time

## The clean-clone run of commit 2552b98

.ci/run on a clean clone of commit 2552b98, started 2026-12-21 09:56 UTC on 8 cores, took 47 min 46 s (2,866 s) and passed: about 1 minute of installation and pytest, 8 minutes for `signoff run signoff/ldo_core.toml` (its spec check 436 s) and 38 minutes for `signoff run signoff/ldo.toml` (its spec check 2,266 s, its planted faults 79 s). That is past the 45 minutes that CI may take. For the first 20 minutes or so, two model runs outside CI (make map and make bursts, two ngspice runs) shared the machine. A second clean-clone run, of commit 5240cf7 (documents and pending text changed since 2552b98, circuits and benches the same), started 2026-12-21 10:46 UTC with nothing else running, took 45 min 5 s (2,705 s) and passed with the same figures and the same verdicts (spec check of signoff/ldo.toml 2,202 s, its faults 97 s). On an idle machine CI therefore still sits at the 45-minute limit, 5 s past it.

The tables give the wall time of each run of a bench, from the time stamps of its run folder (tools/bench_times.py on build/signoff/ldo/spec and build/signoff/ldo_core/spec of that run), with up to eight runs at once.

| Bench | Runs | Median (s) | Longest (s) | Sum (s) |
|---|---|---|---|---|
| accuracy | 150 | 54 | 122 | 8682 |
| buffer | 5 | 4 | 4 | 19 |
| burst | 5 | 120 | 131 | 605 |
| codestep | 5 | 68 | 72 | 323 |
| detect | 5 | 16 | 25 | 89 |
| enable | 5 | 88 | 138 | 497 |
| function | 5 | 107 | 320 | 745 |
| level | 6 | 4 | 6 | 26 |
| loop | 5 | 609 | 816 | 2971 |
| model | 5 | 291 | 298 | 1440 |
| power | 1 | 24 | 24 | 24 |
| psrr | 5 | 114 | 126 | 477 |
| servo | 5 | 91 | 97 | 434 |
| staircase | 5 | 218 | 225 | 1099 |

| Bench | Runs | Median (s) | Longest (s) | Sum (s) |
|---|---|---|---|---|
| core | 150 | 22 | 30 | 3381 |

The loop bench is the long pole: 609 s median and 816 s longest, against 214 and 283 s in the clean-clone run of commit 362e42d (2026-12-20). Per corner it took 364 s at ss_cold, 509 s at ff_hot, 609 s at ff_cold, 672 s at tt and 816 s at ss_hot. ngspice started its transient fallback of 40 µs 4 times at tt and ff_hot and 12 times at ss_hot, which signoff notes (README, Results), and every other operating point took gmin stepping. The function bench's longest run is its four start-ups at ff_hot (320 s, against 101 to 112 s at the other corners). The model bench takes 291 s a corner, most of it in its transistor runs (two bursts, the code step, the loop case, the rejection and the start-up).

What would bring CI back under 45 minutes on an idle machine: an operating point that Newton reaches without stepping and without the fallback (doc/failures.md, Operating point), which is most of the loop bench's time, and sampled rows at one corner where the specification allows it (design review, case P3).

## How the run time came down before

The run time came down in four steps, with the extracted core added to every bench of the regulator on the way (clean-clone run of commit 362e42d, 2,026 s on 8 cores with nothing else running).

- KLU in place of the sparse solver (spice.options of each configuration), the same figures in about two thirds of the time.
- The regulator simulates Magic's netlist without the 303 shorted dummies (make build/sim/ldo_core.spice). An operating point of the regulator with the extracted core took 8.2 s, against 13.2 s with the dummies and 8.5 s with the schematic core (ngspice run by hand on the power bench's netlist at tt, code 11111, with KLU).
- The accuracy bench walks the codes with pulse sources, whose edges are breakpoints, and reads only settled levels, so its step control is looser (trtol 15, steps up to 250 ns). A sample took about 70 s before and 35 to 50 s then (54 s median in the run above).
- The core bench, likewise on pulse sources and on the netlist without dummies, took 15 s a sample against about 25 s (22 s median in the run above, beside the other configuration's runs).

Before those steps CI took 64 minutes with the schematic core in the regulator.
