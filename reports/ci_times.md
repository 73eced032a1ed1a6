# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit 644ff80, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-21, on this project's 8-core machine with nothing else
of ours running (load average 0.61 at the start, 0.8 to 2.4 while it ran and 3.84
at its highest, during signoff nominal). The stages add up to 35 min 46 s of wall time, against
the 60 minutes allowed and the 30 minutes that the cost work aims at. CI passed.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 0 s |
| Python environment from requirements.lock | 90 s |
| pytest | 177 s |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 752 s |
| unseen-point gate | 448 s |
| CCS charge | 5 s |
| CCS playback (transistor runs from the unseen-point gate) | 47 s |
| constraint gate (setup of a rising D) | 189 s |
| constraint grid points | 33 s |
| receiver ramp check | 253 s |
| OpenSTA pi-model nets | 9 s |
| Yosys mapping (three libraries) | 3 s |
| signoff ci | 32 s |
| signoff nominal, with the four planted faults | 93 s |
| kit error histograms (five largest errors simulated again) | 15 s |

The CI sample took 1499 transients and 1416 ngspice CPU-s, 0.94 CPU-s a transient. On d3eaef2,
before trapezoidal integration and the shared reference probes, the same stage took 1640
transients and 1235 CPU-s (0.75 CPU-s a transient) in 639 s, and the whole run 26 min 50 s. The
`make bench` pair run earlier the same afternoon found this machine's CPU time per transient 14 %
to 19 % above the morning's for the same decks, so the transient count is the figure that the
cost work moved here, and the 30-minute aim stays in `signoff/pending`.

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
