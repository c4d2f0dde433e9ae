# CI budget

CI runs `.ci/run`, which calls `make test` in a fresh clone. The budget is 60 minutes on a 2-core machine, with a target of 20 minutes on 8 cores. The times below were read from the time stamps of two runs of `.ci/run` in fresh clones with an empty HOME on 25 December 2026, one of commit 0c74507 on all 8 cores of the development machine and one of commit 1790052 (the same code, with two pages and the servo sizing's look-up tidied) under `taskset -c 0,1`.

| Step | Runs | 8 cores | 2 cores |
|---|---|---|---|
| Python environment (venv, pip install of gdstk, jinja2, numpy, pytest) | 1 | 10 s | 9 s |
| `fcoc tables` | 45 ngspice runs (nfet at 2 µm and 7 µm, pfet at 2 µm) | 7 s | 16 s |
| `fcoc size` | 1 | 2 s | 2 s |
| `fcoc netlist`, `fcoc layout` (three blocks, servo, bias, start-up, the ladder, core and top netlists, the area) | 1 each | 3 s | 3 s |
| Unit tests (pytest, short ngspice runs among them, on the tables just built) | 567 tests, 5 listed misses | 48 s | 52 s |
| Sign-off rebuilt, drc, lvs and pex (KLayout, Magic, Netgen) | 6 cells | 9 s | 6 s |
| Sign-off spec: block and block_transient on the extracted block A with 30 samples of block_transient, the servo bench on the extracted servo, bias and start-up with 30 samples, and the dc and tri benches on the regulator's schematic with 180 dc samples | 42 + 42 + 30 + 42 + 30 + 42 + 180 + 42 | 112 s | 438 s |
| Sign-off faults: `gate_p_capacitor` built and its row run at 42 points; four faults not built, each stops at once | 1 + 4 | 185 s | 198 s |
| Whole `.ci/run` | | 6 min 7 s | 11 min 59 s |

The dc and tri benches of step 2c added 31 s to the spec step on 8 cores and 222 s on 2 cores, and the unit tests added with them (the regulator, first-look and figure-parser tests) about 19 s on 8 cores and 16 s on 2. A dc run takes 0.9 s of one core, about half of it loading the models, and a tri run 3.6 s. Commit d2ff8c8, before them, took 5 min 25 s on 8 cores and commit 6a09e89 8 min 21 s on 2. The servo bench took 0.6 s to 0.8 s of one core a run with its first three transients and the 19 µm capacitor, and 1.7 s to 2.2 s with the lifted start (three points, one core, with other jobs on the machine).

Before the servo bench, commit 6ac4b1a took 5 min 55 s on 8 cores and 7 min 1 s on 2 cores, and commits e7bff04 and c534d1b took 6 min 53 s and 11 min 34 s. Most of the difference is model loading. Those decks loaded the models through the kit's combined library, which takes about 4 s before any analysis, and every deck of the tool and its tests now includes the model files as the sign-off does, which takes about 0.2 s (one-device operating point on one core, two runs each way).

`make unit` on a fresh clone, before `make` has run, sweeps its own tables and sizes its own design, and took 46 s on 6 cores with the venv (commit 43191cd).

## Sizing time

`fcoc size specs/fcoc3.toml` from cached tables took 28.7 s (median of three runs on cores 2 to 7) before the table look-ups were batched, and 1.8 s after (1.78 s, 1.69 s and 1.96 s on cores 4 to 7). With the servo, bias and start-up sized it takes 2.4 s to 2.6 s (two runs, commit 26a60f0). The drawing of the three blocks, which the sizing once did for the area, now belongs to `fcoc layout` and takes about 2.2 s. `python -m fcoc.sizing.benchmark build/tables specs/fcoc3.toml` on cores 4 to 7 gave, in three runs of commit 6ac4b1a:

| Run | Loading tables | Sizing | Sizing over loading |
|---|---|---|---|
| 1 | 0.583 s | 1.161 s | 1.99 |
| 2 | 0.504 s | 1.011 s | 2.00 |
| 3 | 0.500 s | 1.082 s | 2.17 |

One run of the block bench, `benches/block_transient.sp` on the extracted `fcoc3_block_a` at ss, 85 °C, 1.8 V, takes 4.9 s on one core for its five transients. The extract holds 220 device instances and 89 capacitors in 22.8 kB. The fault's 42 runs go one at a time, so the faults step takes the same time on 2 cores as on 8.

## Room for the regulator

The present run leaves 48 minutes of the 2-core budget, which is 5,760 core-seconds. The regulator's 470 extracted runs of the plan may therefore take at most 12.3 s of one core each, with nothing else added, and the schematic's dc and tri runs, which take 0.9 s and 3.6 s, will give way to the extracted ones. Block A's bench takes 4.9 s, and the regulator carries three blocks, the ladder, the servo and the bias, so a run of the same length is expected to take two to three times as long. That fits only if the regulator's benches keep to short forms (one period of the triangle, the supply steps at 1 µs, one ngspice process a point), and each further fault that re-runs a row at 42 points costs about 3.5 minutes on its own. The budget must be measured again when the benches of step 3 and the layouts of step 4 exist.
