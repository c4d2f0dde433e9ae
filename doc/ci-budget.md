# CI budget

CI runs `.ci/run`, which calls `make test` in a fresh clone. The budget is 60 minutes on a 2-core machine, with a target of 20 minutes on 8 cores. The times below were measured step by step in a fresh clone with an empty HOME on 24 December 2026, once on all 8 cores of the development machine and once under `taskset -c 0,1`.

| Step | Runs | 8 cores | 2 cores |
|---|---|---|---|
| Python environment (venv, pip install of gdstk, jinja2, numpy, pytest) | 1 | 20 s | 16 s |
| `fcoc tables` | 30 ngspice runs | 31 s | 117 s |
| `fcoc size` | 1 | 19 s | 24 s |
| `fcoc netlist`, `fcoc layout` (three blocks and the ladder) | 1 each | 1 s | 2 s |
| Unit tests (pytest, ten short ngspice runs among them) | 131 tests | about 40 s | 50 s |
| Sign-off drc, lvs and pex (KLayout and Magic) | 3 cells | 18 s | 47 s |
| Sign-off spec, block bench on the extracted netlist | 42 (7 corners, 3 temperatures, 2 supplies) | 142 s | 561 s |
| Sign-off faults (four listed, none built, each stops at once) | 4 | 2 s | 2 s |
| Whole `.ci/run` | | 3 min 48 s | about 13 min (sum of the steps) |

The 8-core unit-test time and the whole 8-core run are from the final `.ci/run`, in which pytest took 34 s.

The block bench dominates. Each run takes 13 to 27 s of one core, almost all of it in ngspice's setup and first operating point of about 1,300 extracted transistors (Mn,A alone has 1,247 fingers). The bench therefore sweeps VOUT once in 2.5 mV steps from a `.nodeset` first guess. Without the first guess the sign-off's HSPICE compatibility mode needed gmin stepping at every point, and a sweep of 280 points took about 110 s a run.
