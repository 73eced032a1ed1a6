# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit d3eaef2, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-21, on this project's 8-core machine with nothing else
running (load average 1.13 at the start, 1.81 to 2.00 while it ran, 0.08 one minute after). The
stages add up to 26 min 50 s of wall time, against the 60 minutes allowed and the 30 minutes that
the cost work aims at.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 1 s |
| Python environment from requirements.lock | 74 s |
| pytest | 130 s |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 639 s |
| unseen-point gate | 323 s |
| CCS charge | 3 s |
| CCS playback (transistor runs from the unseen-point gate) | 34 s |
| constraint gate (setup of a rising D) | 138 s |
| constraint grid points | 24 s |
| receiver ramp check | 156 s |
| OpenSTA pi-model nets | 5 s |
| Yosys mapping (three libraries) | 2 s |
| signoff ci | 18 s |
| signoff nominal, with the four planted faults | 54 s |
| kit error histograms (five largest errors simulated again) | 9 s |

The CI sample took 1640 transients and 1235 ngspice CPU-s. The same stages on 03d0c58, which runs
the same decks, took 32 min 32 s on this machine, also with nothing else running, and its CI
sample took the same 1640 transients in 1435 CPU-s. A run on a clean clone of 3078f48, which
changes only this record and `signoff/pending`, took 32 min 19 s right after, with nothing else
of ours running (characterise 602 s, unseen-point gate 481 s, receiver ramp check 257 s). The
speed of this machine thus varies between runs by more than the 3 min 10 s of margin under 30
minutes, and the 30-minute aim stays in `signoff/pending`. pytest and the checks that read a
library are faster since the Liberty reader of b656aa0.

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
