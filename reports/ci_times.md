# CI stage times

Stage times, transients and ngspice CPU time printed by `.ci/run` on a clean clone of
commit 53c8d66, run with `JOBS=2`, an empty `HOME` and an empty ngspice cache on 2026-12-24. CI passed
in 33 min 8 s, the sum of the stages. The machine has 8 cores; a characterisation of ours with 4
workers (partner probes of sg13g2_sdfbbp_1 on a branch) shared it for the whole run. The CI
sample took 0.59 CPU-s a transient.

| Stage | Wall time | Transients | ngspice CPU-s |
|---|---|---|---|
| install packages (none missing) | 0 s | 0 | 0 |
| Python environment from requirements.lock | 50 s | 0 | 0 |
| pytest | 231 s | 241 | 110 |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 500 s | 1634 | 963 |
| unseen-point gate | 162 s | 648 | 317 |
| CCS charge | 3 s | 0 | 0 |
| CCS playback (transistor runs from the unseen-point gate) | 21 s | 0 | 32 |
| constraint gate (setup of a rising D), half the tables' step | 245 s | 468 | 481 |
| constraint grid points, half the tables' step | 67 s | 72 | 128 |
| constraint step check, a quarter of the tables' step | 416 s | 144 | 600 |
| receiver ramp check | 185 s | 598 | 359 |
| OpenSTA pi-model nets | 6 s | 6 | 5 |
| Yosys mapping (three libraries) | 5 s | 0 | 0 |
| signoff ci | 15 s | 0 | 0 |
| signoff nominal, six cells, with the four planted faults | 63 s | 0 | 0 |
| kit error histograms (five largest errors simulated again) | 19 s | 20 | 18 |

signoff runs ngspice on its own, so its stages count no transients here. The CCS playback stage
reads the transistor runs of the unseen-point gate from the cache and simulates only the
playback decks, whose CPU time is counted but which are not arc transients.

Against the run of 3c4f837 (earlier runs, below), two stages simulate more, both from the card of
sg13g2_dfrbp_1, whose `[receiver]` section now lists 23 states in place of 13 (issue 39): the
characterisation of the CI sample runs 140 more transients (10 states at 14 receiver slews), and
the receiver ramp check 260 more. pytest runs 3 more. The kit error histograms simulated 20
transients here and 14 on 3c4f837, for the cause of Design review, row B8. No stage was added.
The price of these stages is below.

## Priced at the slowest quiet speed

The run of 6cceb82 (clean clone, `JOBS=2`, empty `HOME`, 2026-12-24, nothing else of ours running,
passed in 35 min 33 s) took 0.655 CPU-s a characterisation transient (1071 CPU-s, 1634
transients). Each stage that runs ngspice is priced at its wall time times 0.94 / 0.655 = 1.434;
the Python environment, CCS charge, Yosys and the two signoff stages are taken as measured. The
saving is the one that the architecture names (Continuous integration): the step check of the CI
sample keeps one point, the grid point of the largest slew of both axes (`--points slowest`, in
`.ci/run` since this commit). Run alone on the committed CI sample with `JOBS=2` and an empty
cache on 2026-12-24, after the run of 6cceb82 and on the same quiet machine, it took 33 s, 5
transients and 30 CPU-s, against 460 s, 144 transients and 653 CPU-s for the 24 points of
`--points step` in that run.

| Stage | 6cceb82, measured | Priced | With the step check at one point, priced |
|---|---|---|---|
| Python environment | 41 s | 41 s | 41 s |
| pytest | 193 s | 277 s | 277 s |
| characterise CI sample | 558 s | 800 s | 800 s |
| unseen-point gate | 202 s | 290 s | 290 s |
| CCS charge | 4 s | 4 s | 4 s |
| CCS playback | 23 s | 33 s | 33 s |
| constraint gate | 268 s | 384 s | 384 s |
| constraint grid points | 72 s | 103 s | 103 s |
| constraint step check | 460 s | 660 s | 47 s |
| receiver ramp check | 204 s | 293 s | 293 s |
| OpenSTA pi-model nets | 5 s | 7 s | 7 s |
| Yosys mapping | 5 s | 5 s | 5 s |
| signoff ci | 14 s | 14 s | 14 s |
| signoff nominal | 64 s | 64 s | 64 s |
| kit error histograms | 20 s | 29 s | 29 s |
| total | 35 min 33 s | 50 min 3 s | 39 min 51 s |

Without the saving the total stood at 50 min 3 s, over the 50 minutes that the architecture
allows, because of the 403 transients above. With it, 39 min 51 s. The architecture planned this
saving (-11 minutes) against the 0.60 V sample (+8 minutes) and the other additions of the sweep,
the variants and the study (+6 minutes), from about 47 minutes; from 39 min 51 s those additions
come to about 54 minutes, so they now need about 4 minutes of further saving.

## What the finer constraint steps cost

Since 5b14349 the constraint gate and the corner sweep take half of the tables' largest step at
each point, and the step check a quarter of it (0.5 ps at 2.5 ns). On 644ff80, with the tables'
own step, the gate took 189 s and the corner sweep 33 s, and there was no step check. The three
stages took 728 s and 1209 CPU-s together in this run, 37 % of its time and 40 % of its ngspice
CPU time (676 s and 1114 CPU-s on 3c4f837, 1513 s and 2280 CPU-s on 5d6a3c6). A transient of the
step check took 4.2 CPU-s here, one of the gate 1.0 CPU-s and one of the corner sweep 1.8 CPU-s,
against 0.59 CPU-s for the characterisation's own, so transients alone understate these stages,
and both figures are kept.

## Earlier runs

| Run | Commit | Result | Wall time | CPU-s a transient |
|---|---|---|---|---|
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running (priced above) | 6cceb82 | passed | 35 min 33 s | 0.66 |
| ours, clean clone, `JOBS=2`, empty `HOME`, up to 12 other workers of ours beside it | 5bb87da | passed | 38 min 45 s | 0.65 |
| ours, clean clone, `JOBS=2`, empty `HOME`, 3 to 4 of our workers beside it for 17 minutes | 3c4f837 | passed | 27 min 29 s | 0.57 |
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
