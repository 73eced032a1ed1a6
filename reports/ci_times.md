# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit 66f277b, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-19, on this project's 8-core machine. The whole run
took 6 min 5 s of wall time and 10 min 48 s of CPU time, against the 60 minutes allowed.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 0 s |
| Python environment from pyproject.toml | 55 s |
| pytest | 4 s |
| characterise CI sample (sg13g2_dfrbp_1, 428 transients, 268 CPU-s) | 136 s |
| unseen-point gate (696 points) | 132 s |
| signoff ci | 19 s |
| signoff nominal | 16 s |
| kit error histograms | 3 s |

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
