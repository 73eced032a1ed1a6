# CI stage times

Stage times, transients and ngspice CPU time printed by `.ci/run` on a clean clone of
commit 5d6a3c6, run with `JOBS=2`, an empty `HOME` and an empty ngspice cache on 2026-12-22. CI passed
in 58 min 57 s, the sum of the stages. The machine has 8 cores, and other runs of ours used 5 to
7 of them for the whole run (a constraint grid refinement and two delay grid refinements), so
this run took 1.23 CPU-s a transient in the CI sample, against 0.94 on 644ff80 and 0.55 in the
review's run below. The landing run of the same commit, which this project does not see stage by
stage, passed in 2926 s.

| Stage | Wall time | Transients | ngspice CPU-s |
|---|---|---|---|
| install packages (none missing) | 0 s | 0 | 0 |
| Python environment from requirements.lock | 90 s | 0 | 0 |
| pytest | 168 s | 53 | 65 |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 962 s | 1494 | 1831 |
| unseen-point gate | 390 s | 648 | 719 |
| CCS charge | 9 s | 0 | 0 |
| CCS playback (transistor runs from the unseen-point gate) | 44 s | 0 | 58 |
| constraint gate (setup of a rising D), half the tables' step | 562 s | 468 | 949 |
| constraint grid points, half the tables' step | 168 s | 72 | 277 |
| constraint step check, a quarter of the tables' step | 783 s | 144 | 1054 |
| receiver ramp check | 174 s | 338 | 299 |
| OpenSTA pi-model nets | 7 s | 6 | 5 |
| Yosys mapping (three libraries) | 6 s | 0 | 0 |
| signoff ci | 32 s | 0 | 0 |
| signoff nominal, with the four planted faults | 131 s | 0 | 0 |
| kit error histograms (five largest errors simulated again) | 11 s | 10 | 8 |

signoff runs ngspice on its own, so its stages count no transients here. The CCS playback stage
reads the transistor runs of the unseen-point gate from the cache and simulates only the
playback decks, whose CPU time is counted but which are not arc transients.

## What the finer constraint steps cost

Since 5b14349 the constraint gate and the corner sweep take half of the tables' largest step at
each point, and the step check a quarter of it (0.5 ps at 2.5 ns). On 644ff80, with the tables'
own step, the gate took 189 s and the corner sweep 33 s, and there was no step check. The three
stages now take 1513 s and 2280 CPU-s together, 43 % of this run. A transient of the step check
took 7.3 CPU-s here, one of the gate 2.0 CPU-s and one of the corner sweep 3.8 CPU-s, against
1.2 CPU-s for the characterisation's own, so transients alone understate these stages, and both
figures are kept.

## Earlier runs

| Run | Commit | Result | Wall time | CPU-s a transient |
|---|---|---|---|---|
| review of issue 16, clean clone, `JOBS=2`, empty `HOME` | c6c547d | passed | 19 min 38 s | 0.55 |
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running | 644ff80 | passed | 35 min 46 s | 0.94 |
| ours, the same, before trapezoidal integration | d3eaef2 | passed | 26 min 50 s | 0.75 |

The review's run on c6c547d is recorded as the review reported it; its stage times are not
recorded here. The install stage needed no Debian package on this machine. On a machine without
`make` or Python's `venv` module it runs `apt-get update` and installs them, which no run here
timed.
