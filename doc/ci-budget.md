# CI budget

CI runs `.ci/run`, which calls `make test` in a fresh clone. The budget is 60 minutes on a 2-core machine, with a target of 20 minutes on 8 cores. The times below were read from two runs of `.ci/run` on commit 3291d48 in fresh clones with an empty HOME on 25 December 2026, one on all 8 cores of the development machine with nothing else running and one under `taskset -c 0,1` with nothing else running. The unit tests' time is pytest's own, the proof's is its own (`proof.json`), the spec and faults steps' times are the sign-off's own, and the rest is the whole run less these.

| Step | Runs | 8 cores | 2 cores |
|---|---|---|---|
| Python environment, `fcoc tables`, `fcoc size`, `fcoc netlist`, `fcoc layout`, and the sign-off's rebuilt, drc, lvs and pex of 6 cells | 45 table runs, 1 each of the rest | 32 s | 39 s |
| Unit tests (pytest, short ngspice runs among them, on the tables just built) | 742 tests, 6 listed misses | 229 s | 269 s |
| `fcoc proof`: thresholds and quiescent current at 7 corner sets and over 30 seeds, loop margins at 7 corner sets, power-up at 5 processes | 8 + 7 + 5 ngspice processes (42 + 30 threshold points, 42 loop points, 15 power-ups) | 85 s | 197 s |
| Sign-off spec: block and block_transient on the extracted block A with 30 samples of block_transient, the servo bench on the extracted servo, bias and start-up with 30 samples, and the dc, tri, supply and inject benches on the regulator's schematic with 180 dc samples | 42 + 42 + 30 + 42 + 30 + 42 + 180 + 42 + 42 + 42 | 182 s | 686 s |
| Sign-off faults: `gate_p_capacitor` built and its row run at 42 points; `threshold_swap` with `make proof` on a clean copy and on the planted one; three faults not built, each stops at once | 1 + 2 + 3 | 214 s | 322 s |
| Whole `.ci/run` | | 12 min 21 s | 25 min 13 s |

The proof's sections took 52 s, 28 s and 4 s on 8 cores and 86 s, 98 s and 13 s on 2 (thresholds with quiescent, loops, power-up). On 8 cores the threshold section waits on its deck of 30 seeds, one ngspice process of about 55 s. The `threshold_swap` fault runs `make proof` twice, once on a clean copy, where the whole proof must pass, and once with the patch, where it stops after the threshold section.

Commit 1847851, before the proof, took 13 min 7 s on 8 cores and 26 min 0 s under `taskset -c 0,1` while other jobs ran on cores 2 to 7 (unit tests 213 s and 262 s, spec 262 s and 942 s, faults 280 s and 300 s). Commit 83a49da, with the buffered servo but before the supply and inject benches, took 14 min 4 s on 8 cores (with other jobs on the machine) and 23 min 47 s under `taskset -c 0,1` (unit tests 245 s, spec 772 s, faults 344 s). Commit c530dbe, before the buffered servo, had taken 23 min 7 s under `taskset -c 0,1` on a quiet machine.

The unit tests grew by about 3 minutes with the buffered servo. `fcoc size` now takes about 10 s, most of it the servo's operating points in the search for the buffer's fingers and the small-signal network at 90 points for each capacitor size tried, and the servo's sizing tests call it about a dozen times. One run of the servo bench, with its fifth transient for the supply step and a second ac sweep, takes 4.6 s of one core on the extracted cells at tt, 27 °C, 1.6 V. A supply run at 20 µA on the regulator's schematic takes 4.8 s and an inject run 5.9 s at the same point (one core each, timed once while the 2-core run used cores 0 and 1).

`make unit` on a fresh clone, before `make` has run, sweeps its own tables and sizes its own design, and took 46 s on 6 cores with the venv (commit 43191cd, before the buffered servo).

## Sizing time

`fcoc size specs/fcoc3.toml` from cached tables took 28.7 s (median of three runs on cores 2 to 7) before the table look-ups were batched, 1.8 s after, 2.4 s to 2.6 s with the servo, bias and start-up sized (commit 26a60f0), and 10.7 s to 11.0 s with the buffered servo (two runs, this session). `python -m fcoc.sizing.benchmark build/tables specs/fcoc3.toml` gave, in three runs of commit 6ac4b1a on cores 4 to 7:

| Run | Loading tables | Sizing | Sizing over loading |
|---|---|---|---|
| 1 | 0.583 s | 1.161 s | 1.99 |
| 2 | 0.504 s | 1.011 s | 2.00 |
| 3 | 0.500 s | 1.082 s | 2.17 |

One run of the block bench, `benches/block_transient.sp` on the extracted `fcoc3_block_a` at ss, 85 °C, 1.8 V, takes 4.9 s on one core for its five transients. The extract holds 220 device instances and 89 capacitors in 22.8 kB. The fault's 42 runs go one at a time, so the faults step takes about the same time on 2 cores as on 8.

## Room for the regulator

The 2-core run of commit 3291d48 leaves about 35 minutes of the 60-minute budget. The regulator's extracted benches of step 4 (the dc bench 42 times and 180 times over mismatch, and the other benches 42 times each) must fit in it, so they keep to short forms and one ngspice process a point, and each further fault that re-runs a row at 42 points costs several minutes on its own. The budget must be measured again when the layouts of step 4 exist.
