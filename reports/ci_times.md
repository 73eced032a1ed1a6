# CI stage times

Stage times printed by `.ci/run` on a clean clone of commit 03d0c58, run with `JOBS=2`, an empty
`HOME` and an empty ngspice cache on 2026-12-21, on this project's 8-core machine with nothing else
running (load average 0.98 at the start, 1.97 to 2.01 while it ran, 0.16 one minute after). The
stages add up to 32 min 32 s of wall time, against the 60 minutes allowed and the 30 minutes that
the cost work aims at, which is not met and stands in `signoff/pending`.

| Stage | Wall time |
|---|---|
| install packages (none missing) | 0 s |
| Python environment | 72 s |
| pytest | 191 s |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 748 s |
| unseen-point gate | 375 s |
| CCS charge | 3 s |
| CCS playback (transistor runs from the unseen-point gate) | 39 s |
| constraint gate (setup of a rising D) | 148 s |
| constraint grid points | 28 s |
| receiver ramp check | 209 s |
| OpenSTA pi-model nets | 8 s |
| Yosys mapping (three libraries) | 3 s |
| signoff ci | 32 s |
| signoff nominal, with the four planted faults | 81 s |
| kit error histograms (five largest errors simulated again) | 15 s |

The CI sample took 1640 transients and 1435 ngspice CPU-s: 768 CPU-s in the setup searches, 510
in the arc decks (349 of them in the clear arcs of RESET_B at both CLK levels), 145 in the receiver
decks. The unseen-point gate took 738 CPU-s and the receiver ramp check 407 CPU-s. On 8ae6c60 the
same stages took 1120 s, 501 s and 428 s with another CI run beside it.

The install stage needed no Debian package on this machine. On a machine without `make` or
Python's `venv` module it runs `apt-get update` and installs them, which this run did not time.
