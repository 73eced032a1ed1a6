# CI stage times

Stage times, transients and ngspice CPU time printed by `.ci/run` on a clean clone of
commit 5946981, run with `JOBS=2`, an empty `HOME` and an empty ngspice cache on 2026-12-22. CI passed
in 26 min 14 s, the sum of the stages. The machine has 8 cores and nothing else of ours ran
beside it; the CI sample took 0.51 CPU-s a transient.

| Stage | Wall time | Transients | ngspice CPU-s |
|---|---|---|---|
| install packages (none missing) | 0 s | 0 | 0 |
| Python environment from requirements.lock | 34 s | 0 | 0 |
| pytest | 142 s | 234 | 70 |
| characterise CI sample (sg13g2_dfrbp_1 with one constraint table) | 394 s | 1494 | 758 |
| unseen-point gate | 152 s | 648 | 301 |
| CCS charge | 3 s | 0 | 0 |
| CCS playback (transistor runs from the unseen-point gate) | 18 s | 0 | 27 |
| constraint gate (setup of a rising D), half the tables' step | 216 s | 468 | 427 |
| constraint grid points, half the tables' step | 57 s | 72 | 105 |
| constraint step check, a quarter of the tables' step | 387 s | 144 | 554 |
| receiver ramp check | 103 s | 338 | 198 |
| OpenSTA pi-model nets | 5 s | 6 | 3 |
| Yosys mapping (three libraries) | 3 s | 0 | 0 |
| signoff ci | 10 s | 0 | 0 |
| signoff nominal, six cells, with the four planted faults | 41 s | 0 | 0 |
| kit error histograms (five largest errors simulated again) | 9 s | 14 | 7 |

signoff runs ngspice on its own, so its stages count no transients here. The CCS playback stage
reads the transistor runs of the unseen-point gate from the cache and simulates only the
playback decks, whose CPU time is counted but which are not arc transients.

Against the run of fadfc20 (below), three stages changed with the default groups and the check
of our cells beside the kit's library. pytest holds tests/test_kit_beside.py, which runs Yosys
and OpenSTA on three designs and no ngspice; the stage took 142 s against 154 s there with the
same 234 transients, so its growth is smaller than the spread between the two runs. The CCS
playback stage plays back the vectors of the new default group of RESET_B to Q (27 CPU-s
against 25), and the histograms simulated 14 transients against 10, because a default group
lists the side states of both levels of CLK. Every other stage counts the same transients as
before. With 4 transients more than fadfc20, the run priced stage by stage at 0.94 CPU-s a
characterisation transient stays at the architecture's figure of about 47 minutes; it was not
priced again here.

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
| ours, clean clone, `JOBS=2`, empty `HOME`, 5 other cores busy | fadfc20 | passed | 26 min 30 s | 0.54 |
| ours, clean clone, `JOBS=2`, empty `HOME`, 5 to 7 other cores busy | 5d6a3c6 | passed | 58 min 57 s | 1.23 |
| review of issue 16, clean clone, `JOBS=2`, empty `HOME` | c6c547d | passed | 19 min 38 s | 0.55 |
| ours, clean clone, `JOBS=2`, empty `HOME`, nothing else of ours running | 644ff80 | passed | 35 min 46 s | 0.94 |
| ours, the same, before trapezoidal integration | d3eaef2 | passed | 26 min 50 s | 0.75 |

The review's run on c6c547d is recorded as the review reported it; its stage times are not
recorded here. The install stage needed no Debian package on this machine. On a machine without
`make` or Python's `venv` module it runs `apt-get update` and installs them, which no run here
timed.
