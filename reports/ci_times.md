# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit 8ae6c60, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-20, on this project's 8-core machine. For its first
35 minutes another `.ci/run`, of the commit before it, ran beside it with two workers. The stages
add up to 43 min 52 s of wall time, against the 60 minutes allowed.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 0 s |
| Python environment from pyproject.toml | 70 s |
| pytest | 208 s |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 1120 s |
| unseen-point gate | 501 s |
| CCS charge | 5 s |
| CCS playback (transistor runs from the unseen-point gate) | 27 s |
| constraint gate (setup of a rising D) | 113 s |
| constraint grid points | 26 s |
| receiver ramp check | 428 s |
| OpenSTA pi-model nets | 8 s |
| Yosys mapping (three libraries) | 2 s |
| signoff ci | 22 s |
| signoff nominal, with the four planted faults | 84 s |
| kit error histograms (five largest errors simulated again) | 18 s |

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
