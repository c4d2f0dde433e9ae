# CI budget

CI runs `.ci/run`, which calls `make test` in a fresh clone. The budget is 60 minutes on a 2-core machine, with a target of 20 minutes on 8 cores. The times below were read from the time stamps of two runs of `.ci/run` in fresh clones with an empty HOME on 25 December 2026, one of commit e7bff04 on all 8 cores of the development machine and one of commit c534d1b under `taskset -c 0,1`. The two commits differ only in documents and the plot script.

| Step | Runs | 8 cores | 2 cores |
|---|---|---|---|
| Python environment (venv, pip install of gdstk, jinja2, numpy, pytest) | 1 | 12 s | 13 s |
| `fcoc tables` | 45 ngspice runs (nfet at 2 µm and 7 µm, pfet at 2 µm) | 36 s | 128 s |
| `fcoc size` | 1, with three block layouts drawn for the area | 32 s | 34 s |
| `fcoc netlist`, `fcoc layout` (three blocks and the ladder) | 1 each | 3 s | 3 s |
| Unit tests (pytest, short ngspice runs among them) | 306 tests, 4 listed misses | 52 s | 67 s |
| Sign-off rebuilt, drc, lvs and pex (KLayout, Magic, Netgen) | 3 cells | 5 s | 9 s |
| Sign-off spec: block and block_transient benches on the extracted block A, and 30 mismatch samples of block_transient | 42 + 42 + 30 | 52 s | 226 s |
| Sign-off faults: `gate_p_capacitor` built and its row run at 42 points; four faults not built, each stops at once | 1 + 4 | 222 s | 214 s |
| Whole `.ci/run` | | 6 min 53 s | 11 min 34 s |

One run of the block bench, `benches/block_transient.sp` on the extracted `fcoc3_block_a` at ss, 85 °C, 1.8 V, takes 4.9 s on one core for its five transients. The extract holds 220 device instances and 89 capacitors in 22.8 kB. The fault's 42 runs go one at a time, so the faults step takes the same time on 2 cores as on 8.

## Room for the regulator

The present run leaves 48 minutes of the 2-core budget, which is 5,800 core-seconds. The regulator's 470 extracted runs of the plan may therefore take at most 12 s of one core each, with nothing else added. Block A's bench takes 4.9 s, and the regulator carries three blocks, the ladder, the servo and the bias, so a run of the same length is expected to take two to three times as long. That fits only if the regulator's benches keep to short forms (one period of the triangle, the supply steps at 1 µs, one ngspice process a point), and each further fault that re-runs a row at 42 points costs about 3.5 minutes on its own. The budget must be measured again when the dc and tri benches of step 2c exist.
