# CI stage times

Stage times, transients and ngspice CPU time printed by `.ci/run` on a clean clone of
commit fadfc20, run with `JOBS=2`, an empty `HOME` and an empty ngspice cache on 2026-12-22. CI passed
in 26 min 30 s, the sum of the stages. The machine has 8 cores, and a constraint grid refinement
of ours used 5 of them for the whole run; the CI sample took 0.54 CPU-s a transient.

| Stage | Wall time | Transients | ngspice CPU-s |
|---|---|---|---|
| install packages (none missing) | 1 s | 0 | 0 |
| Python environment from requirements.lock | 33 s | 0 | 0 |
| pytest | 154 s | 234 | 85 |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 421 s | 1494 | 810 |
| unseen-point gate | 147 s | 648 | 289 |
| CCS charge | 3 s | 0 | 0 |
| CCS playback (transistor runs from the unseen-point gate) | 16 s | 0 | 25 |
| constraint gate (setup of a rising D), half the tables' step | 209 s | 468 | 413 |
| constraint grid points, half the tables' step | 60 s | 72 | 108 |
| constraint step check, a quarter of the tables' step | 370 s | 144 | 526 |
| receiver ramp check | 88 s | 338 | 166 |
| OpenSTA pi-model nets | 4 s | 6 | 3 |
| Yosys mapping (three libraries) | 3 s | 0 | 0 |
| signoff ci | 13 s | 0 | 0 |
| signoff nominal, six cells, with the four planted faults | 60 s | 0 | 0 |
| kit error histograms (five largest errors simulated again) | 8 s | 10 | 4 |

signoff runs ngspice on its own, so its stages count no transients here. The CCS playback stage
reads the transistor runs of the unseen-point gate from the cache and simulates only the
playback decks, whose CPU time is counted but which are not arc transients.

Against the run of 5d6a3c6 below, two stages grew. pytest rose from 53 to 234 transients:
tests/test_constraint_kit.py now searches one point of every constraint kind of sg13g2_dlhq_1
and sg13g2_slgcp_1 and took 154 transients alone from an empty cache, where at dbac0ef it
simulated none. signoff nominal judges six cells instead of four; it took 60 s here against
131 s there, because this run's machine was faster (0.54 against 1.23 CPU-s a transient), so its
growth is not measured apart. Every other stage counts the same transients as before.

## What the finer constraint steps cost

Since 5b14349 the constraint gate and the corner sweep take half of the tables' largest step at
each point, and the step check a quarter of it (0.5 ps at 2.5 ns). On 644ff80, with the tables'
own step, the gate took 189 s and the corner sweep 33 s, and there was no step check. The three
stages took 639 s and 1047 CPU-s together in this run, 40 % of it (1513 s and 2280 CPU-s, 43 %, on
5d6a3c6). A transient of the step check took 3.7 CPU-s here, one of the gate 0.9 CPU-s and one of
the corner sweep 1.5 CPU-s, against 0.54 CPU-s for the characterisation's own, so transients alone
understate these stages, and both figures are kept.

## Earlier runs

| Run | Commit | Result | Wall time | CPU-s a transient |
|---|---|---|---|---|
| ours, clean clone, `JOBS=2`, empty `HOME`, 5 to 7 other cores busy | 5d6a3c6 | passed | 58 min 57 s | 1.23 |
| review of issue 16, clean clone, `JOBS=2`, empty `HOME` | c6c547d | passed | 19 min 38 s | 0.55 |
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running | 644ff80 | passed | 35 min 46 s | 0.94 |
| ours, the same, before trapezoidal integration | d3eaef2 | passed | 26 min 50 s | 0.75 |

The review's run on c6c547d is recorded as the review reported it; its stage times are not
recorded here. The install stage needed no Debian package on this machine. On a machine without
`make` or Python's `venv` module it runs `apt-get update` and installs them, which no run here
timed.
