# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit b3f2cb7, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-20, on this project's 8-core machine. Another
ngspice job with five workers ran beside it for most of the run, so these times are longer than
on an idle machine. The whole run took 11 min 34 s of wall time, against the 60 minutes allowed.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 0 s |
| Python environment from pyproject.toml | 85 s |
| pytest | 29 s |
| characterise CI sample (sg13g2_dfrbp_1, 429 transients) | 202 s |
| unseen-point gate (1296 points) | 295 s |
| signoff ci | 32 s |
| signoff nominal | 31 s |
| kit error histograms (five largest errors simulated again) | 20 s |

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
