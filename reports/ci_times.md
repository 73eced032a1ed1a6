# CI stage times

Stage times, transients and ngspice CPU time printed by `.ci/run` on a clean clone of
commit 3c4f837, run with `JOBS=2`, an empty `HOME` and an empty ngspice cache on 2026-12-23. CI passed
in 27 min 29 s, the sum of the stages. The machine has 8 cores; runs of ours with 3 to 4 workers
shared it for the first 17 minutes (characterisations of the supply sweep's decks on a branch, at
nice 10), and nothing else of ours after that. The CI sample took 0.57 CPU-s a transient.

| Stage | Wall time | Transients | ngspice CPU-s |
|---|---|---|---|
| install packages (none missing) | 0 s | 0 | 0 |
| Python environment from requirements.lock | 35 s | 0 | 0 |
| pytest | 154 s | 238 | 83 |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 441 s | 1494 | 846 |
| unseen-point gate | 153 s | 648 | 300 |
| CCS charge | 2 s | 0 | 0 |
| CCS playback (transistor runs from the unseen-point gate) | 17 s | 0 | 26 |
| constraint gate (setup of a rising D), half the tables' step | 204 s | 468 | 405 |
| constraint grid points, half the tables' step | 62 s | 72 | 114 |
| constraint step check, a quarter of the tables' step | 410 s | 144 | 595 |
| receiver ramp check | 97 s | 338 | 186 |
| OpenSTA pi-model nets | 4 s | 6 | 3 |
| Yosys mapping (three libraries) | 5 s | 0 | 0 |
| signoff ci | 11 s | 0 | 0 |
| signoff nominal, six cells, with the four planted faults | 44 s | 0 | 0 |
| kit error histograms (five largest errors simulated again) | 10 s | 14 | 7 |

signoff runs ngspice on its own, so its stages count no transients here. The CCS playback stage
reads the transistor runs of the unseen-point gate from the cache and simulates only the
playback decks, whose CPU time is counted but which are not arc transients.

Against the run of a901695 (below), no stage simulates more: the CI sample, its checks and the
planted faults are those of sg13g2_dfrbp_1 as before, and the new constraint tables of
sg13g2_sdfbbp_1 enter CI only through the committed library that signoff reads. pytest gained
four transients, the measurement of r(V) at 0.60 V, 0.90 V and 1.20 V by `plover scale --check`
(tests/test_sweep.py). The kit error histograms simulated 14 transients here and 12 on a901695,
for the cause of Design review, row B8. With no stage grown beyond these few transients, the run
priced stage by stage at 0.94 CPU-s a characterisation transient stays at the architecture's
figure of about 47 minutes; it was not priced again here.

## What the finer constraint steps cost

Since 5b14349 the constraint gate and the corner sweep take half of the tables' largest step at
each point, and the step check a quarter of it (0.5 ps at 2.5 ns). On 644ff80, with the tables'
own step, the gate took 189 s and the corner sweep 33 s, and there was no step check. The three
stages took 676 s and 1114 CPU-s together in this run, 41 % of it (1513 s and 2280 CPU-s, 43 %, on
5d6a3c6). A transient of the step check took 4.1 CPU-s here, one of the gate 0.9 CPU-s and one of
the corner sweep 1.6 CPU-s, against 0.57 CPU-s for the characterisation's own, so transients alone
understate these stages, and both figures are kept.

## Earlier runs

| Run | Commit | Result | Wall time | CPU-s a transient |
|---|---|---|---|---|
| ours, clean clone, `JOBS=2`, empty `HOME`, the CI run of 4d4d052 beside it for 10 minutes | a901695 | passed | 27 min 23 s | 0.56 |
| ours, clean clone, `JOBS=2`, empty `HOME`, up to 7 other cores busy | 4d4d052 | passed | 28 min 59 s | 0.63 |
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running | 5946981 | passed | 26 min 14 s | 0.51 |
| ours, clean clone, `JOBS=2`, empty `HOME`, 5 other cores busy | fadfc20 | passed | 26 min 30 s | 0.54 |
| ours, clean clone, `JOBS=2`, empty `HOME`, 5 to 7 other cores busy | 5d6a3c6 | passed | 58 min 57 s | 1.23 |
| review of issue 16, clean clone, `JOBS=2`, empty `HOME` | c6c547d | passed | 19 min 38 s | 0.55 |
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running | 644ff80 | passed | 35 min 46 s | 0.94 |
| ours, the same, before trapezoidal integration | d3eaef2 | passed | 26 min 50 s | 0.75 |

The review's run on c6c547d is recorded as the review reported it; its stage times are not
recorded here. The install stage needed no Debian package on this machine. On a machine without
`make` or Python's `venv` module it runs `apt-get update` and installs them, which no run here
timed.
