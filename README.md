# PLOVER

PLOVER characterises sequential cells of the IHP SG13G2 standard-cell library in ngspice 45 and
writes Liberty models of them that OpenSTA and Yosys read. Every table comes from our own
transistor-level runs of the kit's schematic netlists (`sg13g2_stdcell.spice`), whose transistors
carry the device model's pre-layout drain and source areas and perimeters and no wiring. The
layout's extracted parasitics are not modelled, and no table was compared with an extracted cell.
The kit's typical Liberty is read only for its header conventions (units, thresholds, slew
derate, operating conditions and index values) and as the reference that `signoff` compares our
tables with.

The libraries feed a defect-aware timing study: per-supply libraries, Monte Carlo and
resistive-open variants, and an OpenSTA Fmax(Vdd) study that selects a small set of supply
voltages. This release holds the first part of it, the nominal library of the six cells with
NLDM and CCS models: the flip-flops sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, the scan
flop with asynchronous set and reset sg13g2_sdfbbp_1, the latch sg13g2_dlhq_1 and the integrated
clock gate sg13g2_slgcp_1.

## Set-up

On a machine with the tools below, two commands do all the set-up:

```
make          # characterise, check and sign off lib/plover_typ_1p20V_25C.lib
make test     # run the tests
```

Both create the Python environment in `.venv` on first use, with every package at the version
that `requirements.lock` pins, so a new release of numpy or liberty-parser changes nothing until
the lock is made again. To move to newer releases, run `make lock`, which installs the bare
dependencies of `pyproject.toml` into a fresh environment and freezes it. Then remove `.venv`,
run `make test` and the full `make`, and commit the lock with the figures that moved.

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`) | netlists, `cornerMOSlv.lib`, `.spiceinit`, typical Liberty header, LEF |
| `signoff` | the project's sign-off; it runs OpenSTA and Yosys on our libraries and simulates again |
| Python 3.11 or newer with `venv`, GNU make | the package and its tests |

`signoff` is the sign-off tool this project needs. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

Every package that the specification names is served and used as named: numpy, scipy, pandas,
matplotlib, liberty-parser, scikit-learn and pytest. Every Liberty file, the kit's and ours, is
parsed by liberty-parser under a thin layer of our own (below).

## Flow

| Command | What it does |
|---|---|
| `plover characterise` | renders the decks of each cell card, runs ngspice, fits the tables and writes one library |
| `plover unseen` | runs ngspice at points the grid never saw and compares them with the library's bilinear interpolation |
| `plover constraints` | runs a linear sweep of offsets at constraint points and compares the limit with the library's interpolation |
| `plover ccs` | integrates every output_current vector of a library against its load charge (`--check charge`), or plays the interpolated current back into the load in ngspice at points off the grid and compares delay and slew with transistor runs (`--check playback`) |
| `plover receiver` | drives each input with a ramp at slews off the receiver grid in a separate deck and compares the charge between the input's own threshold crossings with the library's receiver capacitances |
| `plover sta` | times one cell driving each pi-model SPEF net in OpenSTA (`ccs_ceff`, `prima`, and `dmp_ceff_elmore` on the NLDM tables for comparison), compares the delay and slew at the driver pin and the far node with ngspice on the same RC network, and gates the far-node delay of both CCS calculators at 10 %. A flop is timed from CLK to Q with CLK as the clock; the latch on its transparent D to Q arc, with GATE held high by case analysis, and the clock gate on CLK to GCLK, each as a data path from an input port with no input delay on a virtual clock |
| `plover map` | maps designs/map_check.v with Yosys (`synth -noabc`, `clockgate` where the library has a clock gate, `dfflibmap`, `stat`) onto each library, reports each register as mapped or as having no cell, and fails on a Yosys warning or error not listed in `signoff/pending`, on a register left unmapped although a cell's `ff` or `latch` group holds its kind, or on a clock-enabled bank that no `clockgate` route gates where the library has a clock gate |
| `plover beside` | reads the kit's library first and ours after it in OpenSTA on three designs, classifies every warning, writes SDF and reads it back, and compares each SDF entry of our cells with the specify block of the kit's Verilog model and, on a design of our cells alone, with the SDF of our library read alone (see Beside the kit's library) |
| `plover refine` | adds grid points until interpolation at interval midpoints is within half the accuracy bound, and records the grid in the cell card |
| `plover bench` | times one cell's characterisation from an empty cache, and the constraint gate and quarter-step check on its library |
| `plover scale` | measures the supply sweep's time scale r(V), the clock-to-Q of sg13g2_dfrbp_1 at each 50 mV step from 0.60 V to 1.20 V over the same at 1.20 V, and writes it rounded to three significant digits into `cells/sweep/steps.toml`; `--check --vdd V ...` measures it again and fails beyond 1 % |

A cell card (`cells/*.toml`) names the pins, the storage group, the arcs with their
`timing_type`, `timing_sense` and `when`, and the stimulus cases. The storage group is an `ff`
(the flops), a `latch` with its `enable` and `data_in` (sg13g2_dlhq_1), or a `statetable` with
its inputs, the internal node that Liberty writes as an `internal` pin, and its rows
(sg13g2_slgcp_1). A clock gate also names its `clock_gating_integrated_cell` kind and the role
of each pin (`clock_gate = "clock"`, `"enable"`, `"test"` or `"out"`, written as
`clock_gate_ROLE_pin : true`), and its output carries a `state_function` instead of a
`function`. Every row of the statetable was simulated on the kit netlist, and a test compares
the written rows with that run (tests/test_gate_latch_function.py). An arc with a `when` is
named `RELATED-PIN@WHEN` in reports, as in `signoff`'s reference CSV, and an arc without one
keeps the plain name. A card is checked when it loads. Its `cell`
must match its file name, its pins must be exactly the signal ports of the kit's subcircuit, and
its times and grid must be positive numbers. A case is a list of input steps that puts the cell
in its starting state, optional side states, and the measured edge. An arc is simulated in every side
state that its case lists, and the slowest delay and slowest transition are written.

The package is layered, and data flows one way, from the cards and the kit through the decks,
the runner and the measurement code to Liberty and the checks. A module imports only from its
own row of the table or a lower one, and a test walks every import of `plover` (inside functions
too) and fails on a circle or an upward import.

| Row | Modules |
|---|---|
| 1 | `liberty.reader` (the one Liberty reader), `liberty.function` (Liberty boolean functions), `logic`, `criteria`, `table` |
| 2 | `cards`, `kit` |
| 3 | `deck` |
| 4 | `runner` |
| 5 | `measure` (edge figures, grids, case decks, tables of one arc) |
| 6 | `ccs`, `receiver`, `constraints` |
| 7 | `characterise` (one pool for every deck and search of a run), `probes` (probe and unseen points and their direct runs, shared by refinement and the unseen-point check) |
| 8 | `liberty.writer`, `liberty.tables`, `provenance` |
| 9 | `refine`, `checks.*`, `report.*` |
| 10 | `cli` |

`plover.liberty.reader` parses a Liberty file with liberty-parser once per command and gives
the checks its groups and attributes with each value as written. Every complaint about a library
is a `LibertyError` that names the file. A syntax error names the line at which liberty-parser
stopped, which may lie after the fault (an unclosed string runs on to the next quote). liberty-parser
keeps no line for a group or attribute, so a missing or garbled attribute is named by its cell,
pin and group instead. The layer takes the backslash and line end out of a string that is
continued on the next line, as the kit writes its statetables. The nominal library of four
cells (1.86 MB) took 0.57 CPU-s to parse with the tokenizer that this layer replaced and 1.42
CPU-s with liberty-parser (least of three reads each, on this machine beside a characterisation
on 2026-12-21). liberty-parser 0.0.29
reads the kit's unquoted wire-load names 0_1k and 0_5k as the numbers 1.0k and 5.0k, because
Python reads 0_1 as 1. No part of the flow reads them and none of our libraries writes such a
name (tests/test_liberty_reader.py, strict xfail). The checks of `plover unseen`, `constraints`,
`receiver` and `ccs` share one driver in `cli.py` that reads the library, runs each cell, writes
the CSV and the summary and prints the worst figures, so a new check brings only its
measurement and its table. A check that compares nothing fails.

A deck template (`plover/decks/`) is rendered once per group of points. It loads the models and
the cell once, loops over its points in `.control` with `alterparam` and `reset`, and prints each
result as `name[point] = value`. ngspice runs with one thread, each worker in its own folder
under `build/runs/` with a copy of the kit's `.spiceinit`. The raw output is cached in
`build/cache/` under a hash of the deck, every file it includes, the OSDI binaries and the
ngspice version, and it is parsed again on every run. Each entry carries a SHA-256 checksum of
its deck and output. An entry that fails its checksum or no longer parses is named on standard
error, discarded and simulated again. Only a run that exits cleanly with every value printed is
cached. Each finished deck prints one line on standard error with the decks done of the total,
the number cached, the ngspice CPU time and the elapsed time.

A point that fails gets no value, and its cell fails. `plover characterise` then names every
failed point, writes the pending rows it proposes to `build/reports/LIBRARY.pending.txt` and
exits with status 1, and it leaves the library and `signoff/pending` as they were. A cell that
`signoff/pending` already lists as left out (a `CONFIG:liberty:CELL/CORNER/present` row with its
measured error) stays out of the library without failing the run.

SIGINT and SIGTERM end the run's own ngspice processes and remove its worker folders, and the
decks already finished stay cached, so the next run resumes from them. An interrupt, a bad
argument or a bad cell card ends in one line on standard error and a non-zero exit status.

Inputs are straight ramps whose 20 % to 80 % time is the slew index. Every output carries the
load of the point. Delay is taken at 50 % and slew from 20 % to 80 %, as in the kit's header.
The init steps of an arc point last 10 ns per pF of its load, at least 1 ns and at most 3 ns, so
that an output on 300 fF has reached its rail before the measured edge while a light load does
not wait for it. Every output must stand within 0.5 % of the swing of its rail when the measured
edge starts, or the point fails. Receiver decks and the receiver ramp check take the steps of
their own load (1 fF), and capacitance decks keep 3 ns. Arc decks run with `trtol=1`, which
brings 20-80 % slews on 1 fF within 0.4 ps of a run with a 1 ps step. Arc, constraint,
capacitance and receiver decks integrate with the trapezoidal rule, which kept crossings and
edge charges nearer a 1 ps step than gear did, in less time (Design review, row B5).

Every clock-to-Q and asynchronous timing group carries `output_current_rise` and
`output_current_fall` with one `vector` per grid point of its NLDM tables, from the same
transients. Each arc deck writes the waveform of every point (time, the switching input, and
each output's voltage and load current), and the cache keeps these files beside the printed
output, with their checksums. The current through the zero-volt source in front of the load is
cut from the last instant at which the output is within 0.5 % of the swing of its starting
rail to its 99.5 % crossing, and reduced to at most 30 points by piecewise-linear simplification
that keeps its charge. A feed-through dip against the edge before that instant is left out,
because OpenSTA's `prima` integrates each vector from 0 V at its first point into a voltage axis
that must move one way, and a vector with any current against its edge is a failed point. Where
another output switches as this one reaches its rail and pushes current back into it after 99 %
of the swing, the vector ends at the last sample before the current turns back.
`reference_time` is the input's 50 % crossing on the same time axis as `index_3`, and both count
from the start of the measured input ramp, so that every vector of a table shares one time axis
although heavier loads have longer init steps. `index_3` is written to 0.01 ps (more decimals
only where two times would meet) and the currents to four significant digits, which keeps the
library small enough for lib/ to stay under 5 MB with every grid as the accuracy bound needs it.
Rising outputs carry positive current. Where an arc has side states, the vector
comes from the state with the slowest delay at that point. An arc whose vectors miss the
playback check keeps its NLDM tables but loses its vectors (the card's `currents_left_out`
names the error), and `signoff/pending` lists it. Clear and preset groups are written once for
each level of CLK, because with one group for both the slowest side state changed from CLK low
to CLK high inside the grid and one waveform per point did not interpolate. The preset groups of
sg13g2_sdfbbp_1 are also written once for each level of RESET_B, because its outputs move
more slowly when preset is asserted with clear held. Two nodes of its slave float in some states
and keep the level that the history left, so an arc edge of its card names each clear and preset
case in two histories, and the slowest side state of both is written at each point: clear after a
one captured from a start with RESET_B low, and after a preset at the start; preset with
RESET_B released from a start with SET_B high and from a start with every input low (the second
history of each named `_after_preset`); preset with RESET_B held from a start with every input low, so preset first, and
from a start with SET_B high (`_after_clear`). With clear held, Q rose up to 1.73 times the
accuracy bound more slowly at grid points after the preset-first start (comparison runs of
2026-12-23, Design review, row A9). The default groups of the next section take
the slowest of those groups at each point, so on the clear arcs of the sg13g2_dfrbp cells and
the preset arcs of sg13g2_sdfbbp_1 their vectors blend the two levels of CLK again. Five of them
missed the playback check and carry no vectors (`signoff/pending`, row
`plover:ccs:default_vectors`). So does the group of SET_B to Q under `!RESET_B&CLK` of
sg13g2_sdfbbp_1, whose vectors come at each point from the slower of its two histories; it
missed by 2.18 ps (6.01 %) in slew at one of 192 points (row `plover:ccs:history_vectors`).

Input capacitance is measured in every state that the card lists for the pin. A state is a short
list of init steps, after which the pin ramps away from its level (96.6 ps from 20 % to 80 %) and
back. The charge that the pin's source delivers on each edge is integrated from the start of the
ramp until it settles, and the static current is taken out (its value before the edge up to the
middle of the ramp, its value at the end of the window after that). The window starts at 2 ns
and doubles, at most three times, until its second half adds less than 0.5 % of the charge. The
capacitance is that charge over the supply voltage. `rise_capacitance` and `fall_capacitance`
are the largest over the states, the `_range` groups span every state, and `capacitance` is the
mean of rise and fall, as the kit writes it for most of its pins.

Every input also carries a pin-level `receiver_capacitance` group with
`receiver_capacitance1_rise`, `_fall` and `receiver_capacitance2_rise`, `_fall`, indexed by input
transition. They come from receiver decks in which the pin ramps in each state that the card's
`[receiver]` section lists. These are the states of the arc cases and constraint probes in which
the pin switches. A hold or removal probe gives its constrained pin a state before the clock and
one after it, with CLK high, and a setup or recovery probe gives the clock a state before the
constrained edge and one after it. Capacitance 1 is the charge drawn from the ideal ramp between
its 20 % and 50 % points over that voltage step, capacitance 2 the same between 50 % and 80 %,
and the largest over the states is written. The receiver slew axis starts from the delay slews and is refined like the
other grids; the cards record 10 to 15 slews. sg13g2_dfrbp_2 started from the refined grids
of sg13g2_dfrbp_1, whose netlist has the same topology with other device sizes, and
refinement added one data slew to its setup table of a rising D. sg13g2_sdfbbp_1 uses the
same receiver and constraint grids; a receiver refinement of it on 2026-12-20, whose log was lost
with its machine, added no slew. Its constraint grids were refined on 2026-12-22 on a copy of its
card without the lines that leave its constraints out (fourth round, every midpoint within
1.49 ps, 154 to 418 points a table) and are recorded in the card. With those grids setup of
SCE missed the constraint gate at 5 of its 64 points (Design review, row A5): it is the greater
of two probes whose limits cross near the diagonal of the grid, where refinement probes no cell
centre. Its two tables now halve every interval of those grids from 0.39192 ns up on both axes
(fall 27 by 21, rise 23 by 25, recorded in the card), and all twelve tables are written.

## Constraints

Setup, hold, recovery, removal and the non-sequential checks are found by bisection on the
offset between the constrained edge and the related edge, for each table point on its own. Each
constraint in a card names a probe (init steps that leave the cell opposite to the value that the
related edge must leave) and a pass criterion, one for the constraint or one for each
constrained edge. An edge may name several probes: SCE is probed with D and SCD unequal both
ways round, each probe is searched, and the greatest limit is written. D is probed with SCE low
and SCD with SCE high. The scan mux of sg13g2_sdfbbp_1 has nodes between its series devices that
float in some states and keep the level their history left, so every probe of D, SCD and SCE
has a partner that reaches the same input levels with the stored value taken in through the
other data input (probes named `_by_scan` and `_by_d`; the partners of the D probes raise and
lower SCE with SCD high, and end with SCD high, which SCE low leaves unselected). Each is
searched and the greatest limit is written. At the five points of each table that were compared
before the partners were probed (the four corners and the middle), the partner history gave a
limit greater by up to 48 ps on hold of a rising SCE (Design review, row A9). The partners
of the D probes, of setup of SCE and of a falling SCD and of the d1 probe of hold of a falling
SCE, probed last, raised those tables by at most 0.29 ps (`plover characterise` of
2026-12-24). The passing end of every bracket is the earlier constrained edge for
setup and recovery and the later one for hold and removal, and a bracket that passes at its
failing end and fails at its passing end is a failed point.

| Criterion | A probe passes when | Used for |
|---|---|---|
| `edge` | the output ends within 10 % of its new rail, and its 50 % crossing comes no more than 10 % later after the clock than in a reference probe whose constrained edge ends a whole window before the clock | setup and hold of D, SCD and SCE, recovery of RESET_B and SET_B |
| `quiet` | the output stays within 10 % of the swing of its rail for the whole window, and the storage node (the slave node the card names: `net5` in the sg13g2_dfrbp cells, `pre_q` in sg13g2_sdfbbp_1) ends within 10 % of its rail | removal of RESET_B and SET_B |
| `release` | both asynchronous inputs start asserted and the one released last decides the state: for non_seq_setup_rising, SET_B released first leaves Q low and the storage node at its rail; for non_seq_hold_rising, RESET_B released first leaves Q within 10 % of the high rail throughout | the non-sequential checks of SET_B against RESET_B (sg13g2_sdfbbp_1) |
| `latch` | Q ends within 10 % of its new rail a window after GATE falls, and its 50 % crossing comes no more than 10 % later after the middle of the D ramp than in a reference probe whose D edge ends a whole window before GATE falls (the transparent delay); the reference is taken at each point's own slews, because the transparent delay follows the D slew | setup of D against a falling GATE (sg13g2_dlhq_1) |
| `pulse` | as `edge`, and GCLK then does not fall back through 90 % of the swing after its first rise through it, up to the end of the window, while CLK is still high: no simulated sample after that crossing lies below 90 % (Design review, row C11); these searches bisect and take no secant step (Design review, row C9) | hold of a falling GATE or SCE (sg13g2_slgcp_1) |

The `quiet` criterion also times hold of D on sg13g2_dlhq_1 (Q and `qint` keep the stored value),
and setup of a falling enable and hold of a rising one on sg13g2_slgcp_1 (GCLK stays low and
`int_GATE` ends low), where the enable must not reach the latch (Design review, row S1). Setup of
a rising GATE or SCE uses `edge` on GCLK.

The points of each table are searched in three waves. The first takes every fourth slew of
both axes and the last one, the second every other slew, and the third the rest. A search of
the first wave starts from the range of the kit's table for that constraint widened by 0.1 ns.
A search of a later wave starts from a bracket around the limit interpolated from the points
of the earlier waves around it (linearly in the second wave, through the three nearest values
of each axis in the third), 6 ps and 0.9 ps each side. A bracket is never placed from a point of
the same wave, so never from a point of the same deck.

A search first simulates the reference and both ends of its bracket. The high end must pass and
the low end fail. A bracket whose ends agree is doubled towards its failing side at most four
times, and a bracket the other way round is a failed point. A placed bracket that still does
not straddle starts again from the first wave's bracket. The next probe is a secant step on the
delay less the pushout limit, with the margin of an end that stays put twice in a row halved
(the Illinois variant of regula falsi), where both ends switch and their margins have opposite
signs. Otherwise, or where the step would not fall strictly inside the bracket, the search
bisects. It stops when the bracket is narrower than 0.5 ps and may take at most 16 steps. The
passing end is written. The searches of one table and probe move in rounds, and the rounds of
every table share one pool of workers with the arc and capacitance decks, longest deck first,
so no worker waits for the end of a round. Offsets follow Liberty, so a setup or recovery offset
is the time by which the constrained edge leads the clock and a hold or removal offset the time
by which it follows.

The reference probe of the `edge` criterion places the constrained edge so that its ramp ends
a whole window (0.5 ns) plus the top of the starting bracket before the clock's 50 % point, and
its clock-to-output delay sets the pushout limit of every probe of that point. The points of
one table and probe that share a clock slew share one reference, simulated once at the greatest
constrained slew of the table by the first wave that needs it. Its clock edge comes latest, and
the reference delay drifts down by about 0.03 ps for each ns by which the clock edge comes later,
so where it drifts that way (as it did from 2 ns to 8 ns) a shared reference gives no looser a
limit than a point's own. Moving the constrained edge two and four windows further away, or
taking the fastest constrained edge with its clock edge at the same time, changes the reference
delay by at most 0.1 ps (tests/test_constraint_decks.py, at 2.5 ns data slew and 18.6 ps clock
slew).

Probes use 0.5 ns init steps, a 1 fF load on every output and a window of 0.5 ns after the
clock ramp. They run with `trtol=1`, because the default step control left a hold limit at
2.5 ns data slew 5 ps away from a run with a 2 ps step, and `trtol=1` brings it within 1 ps.
The largest time step of a probe is 10 ps, cut in proportion to the slower of its two input
slews above 0.5 ns, to 2 ps at 2.5 ns. Slow ramps let the step grow to its cap while the latch
decides: at 2.5 ns data slew, hold limits of sg13g2_dfrbpq_1 probed with a 4 ps step lay up to
0.63 ps from a run with a 0.5 ps step, and with a 2 ps step up to 0.20 ps (searches at 0.05 ps
resolution on 2026-12-21, with a script kept outside the project). Every check that runs probes
of its own states the step of both sides. The constraint gate takes half of the tables' step at
each point and refuses a larger share, so that its reference does not carry the tables' own step
error, and the step check below takes a quarter.

Each constraint table has its own grid, recorded in the cell card. It starts from the kit's
4 by 4 index values, and `make refine` halves every interval whose midpoint misses linear
interpolation by more than 1.5 ps. The midpoints are probed on the first, middle and last line
of the other axis. The eight tables of sg13g2_slgcp_1 were refined from the seed grids on
2026-12-23 and passed in the fifth round, every midpoint within 1.49 ps, with 11 by 9 to 13 by
11 points a table.

## Mapping

designs/map_check.v holds four 4-bit registers (one with an asynchronous reset, one with
asynchronous set and reset, one with a clock enable and a plain one), a 4-bit latch and an 8-bit
bank with a clock enable of its own. `plover map` reads the `ff` and `latch` groups of a library
to decide which of these kinds a cell can hold, maps the design without abc and checks that every
register of such a kind landed on a cell. Only sg13g2_sdfbbp_1 has both clear
and preset, and Yosys's `dfflibmap` does not use it, because its `next_state`
(`(SCE*SCD)+(!SCE*D)`) is not a single pin. So on the nominal library the set-and-reset register
stays a `$_DFFSR_PPP_` and Yosys stops its legalisation with "dffs with async set and reset are
not supported"; both findings stand in `signoff/pending` with that message, and the design is
unchanged. On the CI sample no cell holds that kind, and the register is reported and allowed.
Yosys also warns about that register on every library, and about the latch ("Latch inferred
for signal"), as it does for every latch that a process infers, and both warnings stand in
`signoff/pending`.

A library with a cell that carries `clock_gating_integrated_cell` gets two more Yosys runs, one
per route of `clockgate`, both with `-min_net_size 8` so that only the bank is gated: `-liberty`
with the library, and `-pos` with the cell and pins that the library's `clock_gate_*_pin`
attributes name. The bank passes when one route puts the clock gate in front of all eight bits,
with its enable on the bank's enable and its test pin tied low; a route that does not is a
finding that must be listed. Every script reads the library with `read_liberty -lib` first and
ends with `hierarchy -check -top`, because `clockgate -pos` instantiates the cell it is given
whether the library has it or not (Design review, row W3). A library without a clock gate
reports the bank as having no cell, as the CI sample does. On the nominal library both routes
put sg13g2_slgcp_1 in front of all eight bits of the bank, and `dfflibmap` maps the latch onto
sg13g2_dlhq_1 (`reports/mapping_plover_typ_1p20V_25C.md`, made by `make` at the source
fingerprint it names).

## Beside the kit's library

A design never holds our six cells alone, so our library is read beside the kit's, which holds
every combinational cell. Our cells keep the kit's names, and OpenSTA pairs the two cells of
each name: it links an instance to the cell of the library read first, and it calculates the
instance's delays and checks from the cell of that name in the library read last, group by
group wherever both cells hold the group. The kit's library must therefore be read first and
ours after it:

```
read_liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/plover_typ_1p20V_25C.lib
read_verilog netlist.v
link_design top
```

The instances of the six cells then link to the kit's cells, which have the same pins and
function, and every delay, transition and check that our cells hold comes from our tables. A
group that only the kit's cell holds (`min_pulse_width`, and the constraint tables that
`signoff/pending` lists as left out) comes from the kit's, and OpenSTA names each such group in
warning 1111. Read the other way round, the instances link to our cells but are timed from the
kit's tables: on designs/sdf_cells.v every SDF entry of our cells then equals the kit's alone,
and on gcd the minimum period equals the kit's to the picosecond. A state-dependent group of ours
that the kit's cell lacks is not used when the kit's cell is the linked one, so the default
groups below carry the arc.

In this order the CCS calculators stop on a design with parasitics. OpenSTA looks up the supply
of a driver that has `output_current` groups in the library of the linked cell, which is the
kit's, and the kit's library has no `voltage_map`. With the pi-model net of `plover sta` for
sg13g2_dfrbp_1 and the kit's library read first, `set_delay_calculator ccs_ceff` stops with
"Error: 1700 VDD not defined in library sg13g2_stdcell_typ_1p20V_25C" and `prima` with error
1720, and no path is reported; a copy of our library without its `output_current` groups runs
under both. Only `dmp_ceff_elmore` on our NLDM tables runs beside the kit's library as shipped,
and our CCS vectors are used only with our library read alone.

In OpenROAD-flow-scripts the ihp-sg13g2 platform reads `ADDITIONAL_TYP_LIBS` after its own
library, so one line in the design's `config.mk` gives the same order:

```
export ADDITIONAL_TYP_LIBS = /path/to/plover/lib/plover_typ_1p20V_25C.lib
```

With that line in a `config.mk` of gcd (the design's own settings less `USE_FILL`,
`SWAP_ARITH_OPERATORS` and `OPENROAD_HIERARCHICAL`), the flow's `make` with `NUM_CORES=1` took
gcd from Verilog to GDS on this machine with no error, all 35 registers sg13g2_dfrbpq_1. After
routing, `report_clock_min_period` gave 2.54 ns, against 2.55 ns from the same `config.mk`
without the line; the only warnings beyond those of that run were OpenSTA's 1110 and 1111 of the
table below, once for each step that reads the libraries. These two runs were made
outside the project's targets, with the library of this commit, and neither `make` nor CI
repeats them.

Before `write_sdf`, `set sta_preset_clear_arcs_enabled 1` gives the clear and preset paths their
delays, which OpenSTA otherwise writes as zero.

Two rules of the library serve this use. An arc that exists in one state only carries no `when`
or `sdf_cond`, as the kit writes it: CLK to Q of the flops, whose clear input must be inactive
for it anyway. An arc written in several states keeps its state-dependent groups and gains one
default group with no `when`, placed before them, which holds the slowest delay and transition
of those states at each point, and their current vectors where these pass the playback check.
The default group pairs with the kit's group of the same pins, and a tool or an SDF reader that
ignores conditions still finds the arc.

| Cell | Default groups | From the groups with `when` of |
|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2 | RESET_B to Q and Q_N | `!CLK`, `CLK` |
| sg13g2_sdfbbp_1 | CLK to Q and Q_N | `!SCE`, `SCE` |
| sg13g2_sdfbbp_1 | RESET_B to Q and Q_N | `SET_B&!CLK`, `SET_B&CLK` |
| sg13g2_sdfbbp_1 | SET_B to Q and Q_N | `RESET_B&!CLK`, `RESET_B&CLK` |

The default preset groups of sg13g2_sdfbbp_1 leave out the states with RESET_B held low, which
no allowed input sequence shows. With them, the transition of SET_B to Q_N at 1.574 ns and
1.7 fF was 77.3 ps against the 65.5 ps that `signoff` simulates with RESET_B released (Design
review, row E3). The kit's default groups hold the released states too (63.8 ps there), and the
held states keep their own groups. The `when` of the scan flop's clock arcs names SCE alone, as
the kit's Verilog model conditions its path on `SCE == 1'b1`.

`plover beside`, run by `make` and by tests/test_kit_beside.py, checks this on three designs:
gcd from OpenROAD-flow-scripts, mapped by Yosys onto the kit's cells (`synth -flatten`,
`dfflibmap`, `abc`; tests/fixtures/gcd/ holds its files, their source and licence),
designs/map_check.v mapped onto ours with the kit's cells for the logic, and
designs/sdf_cells.v, one instance of each of the six cells. For each design, OpenSTA reads the
kit's library first and ours after it, writes SDF and reads that SDF back. The check fails on:

- a register that is none of our cells, or a minimum period of gcd more than 5 % from the kit's
  library alone;
- a warning when the SDF is read back, or a warning of the first run with no listed cause;
- a path or timing check of the specify block of the kit's Verilog model, for any instance of
  our cells, that receives no SDF entry with the model's own condition (none where the model
  has none), or an entry that no model path takes, other than the COND entries of our
  state-dependent groups;
- on designs/sdf_cells.v, an SDF entry of our cells whose value differs from the one written
  with our library alone, or that comes from the kit's cell for any reason but a listed one.

Each listed cause that is a part not built yet names its row of `signoff/pending`, which must
hold it. Nothing is suppressed. A copy of the library whose CLK to Q keeps `when : "RESET_B"`
fails on gcd and on designs/sdf_cells.v (tests/test_kit_beside.py): the kit's CLK to Q finds
no group of ours and is timed from the kit's table.

In the run of `make` recorded in `reports/beside_plover_typ_1p20V_25C.md`, all 35 registers of
gcd are sg13g2_dfrbpq_1, and the minimum period is 3.1003 ns timed from our tables against
3.0985 ns on the kit's library alone (+0.06 %); with our library read first it is 3.0985 ns,
the kit's. On designs/sdf_cells.v, 67 SDF entries of our cells equal those of our library
alone. The warnings, the same in every design's run and each printed once for each analysis
point, are:

| Warning | Count | Cause | Row of `signoff/pending` |
|---|---|---|---|
| 1110 | 24 | VDD and VSS are ports of our cells, as `pg_pin` groups, and not of the kit's | none |
| 1111 | 44 | a state-dependent group of ours has no counterpart in the kit's cell, which pairs with our default group instead | none |
| 1111 | 22 | `min_pulse_width` of the kit's cells, not written yet | plover:min_pulse_width |

The SDF of designs/sdf_cells.v carries 16 `WIDTH` entries of sg13g2_sdfbbp_1 from the kit's
tables, for the row above, and leaves out
the 22 COND entries of our state-dependent groups. The model checks that receive no entry at
all are the non-sequential checks of sg13g2_sdfbbp_1 (`$setuphold` of SET_B against RESET_B, 8
on designs/map_check.v and 2 on designs/sdf_cells.v): our library writes them as
`non_seq_setup_rising` and `non_seq_hold_rising`, as the kit's does, but OpenSTA 3.1.0 writes no
SDF entry for either, from the kit's library too (`signoff/pending`, row plover:sdf:non_seq;
Design review, row E7). No gate-level simulation was run on these SDF files.

## Make targets

| Target | Work |
|---|---|
| `make` | the CI sample, then the nominal library of its six cells at tt, 1.20 V, 25 C, its unseen-point, CCS, receiver, constraint and OpenSTA checks, the Yosys mapping check, `plover beside`, and `signoff run signoff/nominal.toml`, whose planted faults rebuild and check the CI sample |
| `make test` | pytest |
| `make ci-sample` | the CI sample (sg13g2_dfrbp_1 with one constraint table, setup of a rising D), built afresh into `build/lib/ci/` |
| `make lib/ci/plover_ci_typ_1p20V_25C.lib` | rebuilds and commits the CI sample after a change to the generator |
| `make nominal CHECK_CELLS=CELL` | the same, with the checks of the named cells only; the library is written with every cell |
| `make refine` | delay, constraint and receiver grid refinement of the cells of `CHECK_CELLS` (default: every cell), written into the cell cards, with the delay log in `reports/plover_typ_1p20V_25C/CELL/grid.txt` |
| `make lock` | pins every package again at its newest release, into `requirements.lock` |
| `make bench` | ngspice transients, their CPU time, the wall time and the load average of characterising sg13g2_dfrbp_1 from an empty cache, then the points, transients and CPU time of the constraint gate and the quarter-step check on the library it wrote; `AGAINST=REPORT` adds the figures of another commit's bench report, run just before on the same machine |

`JOBS` sets the number of ngspice workers (default: the machine's cores). `.ci/run` installs what
it needs, runs `make test`, builds the CI sample with an empty cache and `JOBS=2`, and runs both
sign-off configurations whole. On the CI sample the step check searches the one grid point of the
largest slew of both axes (`plover constraints --points slowest`); `make` searches every grid
point of the largest slew of either axis (`--points step`).

## Libraries

| File | Cells | Content |
|---|---|---|
| `lib/plover_typ_1p20V_25C.lib` | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_slgcp_1 | NLDM delay and transition, CCS driver vectors, pin and receiver capacitance, a default group beside every arc written under several `when` conditions; setup, hold, recovery and removal of the three sg13g2_dfrbp cells; setup and hold of D, SCD and SCE, recovery and removal of RESET_B and SET_B, and the non-sequential setup and hold of SET_B against RESET_B of sg13g2_sdfbbp_1; setup and hold of D against a falling GATE of sg13g2_dlhq_1; setup and hold of GATE and SCE against a rising CLK of sg13g2_slgcp_1 |
| `lib/ci/plover_ci_typ_1p20V_25C.lib` | sg13g2_dfrbp_1 | the CI sample (every arc with its CCS vectors, pin and receiver capacitance and the setup table of a rising D), paired with a fresh build by `signoff`'s `rebuilt` check |

Each library begins with a comment that names its generator, the command that made it and a
fingerprint of the deck templates, the measurement, fitting and writing code, and the cards of
the cells that the command names, and of no other card. A test fails when the fingerprint no
longer matches the sources. Each check of `make` and `make refine` writes one report a cell,
under `reports/plover_typ_1p20V_25C/CELL/`, which names its command and the fingerprint of the
shared sources and that cell's card, with no commit or date; the Yosys mapping and kit-error
reports cover the whole library and name the fingerprint of every card. So `make` at an
unchanged fingerprint leaves the working tree clean, and a change to one card calls for that
cell's checks alone, `make nominal CHECK_CELLS=CELL`, which characterises every cell again (from
the cache where it holds them) but checks only the named ones. The constraint checks run only on the
cells whose cards keep a constraint (`CONSTRAINT_CELLS` in the Makefile, which a test holds to the
cards), because a constraint check that compares nothing fails; every cell keeps one today. A
test compares each report with
the sources. The CI stage times and the bench report are timing records of one run and are not
compared.

The delay grid starts from the kit's 7 by 7 index values. `make refine` ran ngspice at every
cell centre and edge midpoint and added load and slew points until bilinear interpolation came
within 2.5 % or 1 ps everywhere: sg13g2_dfrbp_1 and sg13g2_dfrbp_2 7 by 10, sg13g2_dfrbpq_1 and
sg13g2_dlhq_1 7 by 9, sg13g2_sdfbbp_1 9 by 13 and sg13g2_slgcp_1 12 by 10. Each grid passed
again in the first round of a delay refinement at the source fingerprint that its log names
(worst 0.50 to 0.78 of that bound), in `reports/plover_typ_1p20V_25C/CELL/grid.txt`.
The grid is recorded in each cell card, so a rebuild uses the same points.

## Supply sweep

Only the first parts of the sweep from 0.60 V to 1.20 V are built (`signoff/pending`, row
plover:sweep). `cells/sweep/steps.toml` holds the time scale r(V) of each 50 mV step, made by
`plover scale`: the clock-to-Q of sg13g2_dfrbp_1, CLK rise to Q rise at the kit's second slew
and second load (96.6 ps, 23.4 fF), at V over the same at 1.20 V, rounded to three significant
digits. In the run committed there it is 270.4 ps at 1.20 V, 517.6 ps at 0.90 V (r = 1.91) and
2467.4 ps at 0.60 V (r = 9.12). The measurement decks lengthen the card's init steps ten times,
because at 0.60 V the card's own init left Q unset. A test measures r(V) again at 0.60 V and
0.90 V and fails beyond 1 % (tests/test_sweep.py). The sweep's files lie under `cells/sweep/`,
which the fingerprint of the nominal library does not cover (Design review, row V3).
`plover.checks.monotonic` holds the monotonic test between two steps' libraries (tests with
made-up tables in tests/test_monotonic.py); no sweep library is built yet, so it has not run.

## Accuracy

| Figure | Bound | Result | Run |
|---|---|---|---|
| NLDM delay and transition at points off the grid, against direct ngspice runs of the same schematic netlists | 5 % or 2 ps, worst point | 17208 points on the six cells, met on every table, default groups included, worst 0.37 of its bound | `reports/plover_typ_1p20V_25C/*/unseen.md` |
| Median error against the kit's typical tables (plain netlists) | 25 % | 2.88 % (median absolute error over 10714 entries of the six cells; latch and gated-clock classes 0.67 % to 2.83 %) | `reports/kit_error_plover_typ_1p20V_25C.md` |
| Constraints at points off the grid (one and two thirds across the diagonal cells and the four corner cells of every table), direct sweep with half the tables' time step against interpolation | 3 ps | 1324 points on the six cells, worst 3.00 ps, at the bound to the sweep's 0.5 ps resolution (setup of a falling D of sg13g2_sdfbbp_1 at 0.06008 ns data and 2.3 ns clock slew; 1.50 ps on the other five cells, and on setup of SCE of sg13g2_sdfbbp_1, 96 points on its halved grids) | `reports/plover_typ_1p20V_25C/*/constraints.md` |
| Constraints at the four corners of every table, direct sweep with half the tables' time step against the written value | 3 ps | 192 points on the six cells, worst 2.00 ps (setup of a falling D and of a falling SCD of sg13g2_sdfbbp_1 at 18.6 ps data and 2.5074 ns clock slew), 1.00 ps on the other five cells | `reports/plover_typ_1p20V_25C/*/constraint_corners.md` |
| Constraints at every grid point of the largest data slew and of the largest clock slew, a search with a quarter of the tables' time step against the written value | 0.5 ps | 1173 points on the six cells, worst 0.47 ps (table below) | `reports/plover_typ_1p20V_25C/*/constraint_step.md` |
| Constraints against the kit's tables, ours less the kit's (not an accuracy bound) | none | median setup +7.58 ps, hold +7.30 ps, recovery +9.12 ps, removal -5.02 ps, non-sequential setup +11.33 ps, non-sequential hold -11.07 ps; latch setup -0.90 ps, latch hold -0.17 ps; clock gate setup +8.98 ps, clock gate hold -24.32 ps; the largest setup differences, up to +134.62 ps, are on setup of a falling SCE of sg13g2_sdfbbp_1, whose table is the greater of the two probes with D and SCD unequal | `reports/kit_error_plover_typ_1p20V_25C.md` |
| CCS charge: each current vector's integral against its load capacitance times the voltage change | 3 % | 4796 vectors on the six cells, worst 0.72 % | `reports/plover_typ_1p20V_25C/*/ccs_charge.md` |
| CCS playback: interpolated current into the load in ngspice at points off the grid, delay and slew against transistor runs | 5 % or 2 ps, worst point | 7704 points on the six cells, worst 5.30 ps (1.37 %, 0.27 of its bound) on a delay, GATE to Q of sg13g2_dlhq_1, and 1.47 ps (7.25 %, 0.74 of its bound) on a slew, the default group of RESET_B to Q of sg13g2_dfrbp_1; five default groups and the group of SET_B to Q under `!RESET_B&CLK` of sg13g2_sdfbbp_1 carry no vectors (`signoff/pending`) | `reports/plover_typ_1p20V_25C/*/ccs_playback.md` |
| Receiver capacitance at slews off the grid, separate ramp deck against the library's tables | 3 % or 0.1 fF | 2040 points on the six cells, worst 1.61 % (sg13g2_dlhq_1) | `reports/plover_typ_1p20V_25C/*/receiver.md` |
| OpenSTA `ccs_ceff` and `prima` far-node delay on pi-model nets against ngspice on the same network, with our library read alone (`plover sta`): CLK to Q of the flops, D to Q of sg13g2_dlhq_1 with GATE high, CLK to GCLK of sg13g2_slgcp_1 | 10 % | 72 nets, edges and calculators, worst -5.72 % (`ccs_ceff`) and -4.63 % (`prima`), both sg13g2_dfrbp_2; sg13g2_dlhq_1 within -4.48 % and sg13g2_slgcp_1 within 1.45 % | `reports/plover_typ_1p20V_25C/*/sta.md` |
| Our cells beside the kit's library in OpenSTA: gcd's minimum period against the kit's library alone, SDF entries against our library alone and against the kit's Verilog models | 5 %; equal; every model path and check, each warning and exception with a listed cause | gcd 3.1003 ns against 3.0985 ns (+0.06 %); 67 entries of designs/sdf_cells.v equal; no problem on the three designs | `reports/beside_plover_typ_1p20V_25C.md` |
| `signoff run signoff/nominal.toml` | SIGNOFF PASS | SIGNOFF PASS on the six cells | `make` at the source fingerprint named in the reports |

The step check searches each point at the largest slew of either axis with a quarter of the
tables' time step (0.5 ps at 2.5 ns), started 0.6 ps below and 0.1 ps above the written value and
ended within 0.1 ps. Where an edge has several probes, a probe whose search still passes at both
ends after every widening lies below the written value and does not decide the point (Design
review, row C12). Its worst point on each table of the three sg13g2_dfrbp cells and of
sg13g2_dlhq_1, whose D is timed against a falling GATE:

| Cell | Setup, D rise | Setup, D fall | Hold, D rise | Hold, D fall | Recovery | Removal |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 0.25 ps | 0.19 ps | 0.18 ps | 0.30 ps | 0.33 ps | 0.40 ps |
| sg13g2_dfrbp_2 | 0.42 ps | 0.28 ps | 0.24 ps | 0.47 ps | 0.26 ps | 0.42 ps |
| sg13g2_dfrbpq_1 | 0.41 ps | 0.16 ps | 0.22 ps | 0.21 ps | 0.24 ps | 0.34 ps |
| sg13g2_dlhq_1 | 0.32 ps | 0.29 ps | 0.40 ps | 0.32 ps | none | none |

On sg13g2_sdfbbp_1 the worst of its twelve tables is 0.45 ps (recovery of RESET_B; setup of SCE
0.34 ps), on
sg13g2_slgcp_1 the worst of its eight is 0.41 ps (hold of GATE and of a falling SCE), and every
table's worst point is in `reports/plover_typ_1p20V_25C/CELL/constraint_step.md`.

Against the library of c6c547d, whose probes all took a 10 ps step, 10 of the 18 tables moved by
more than 0.5 ps at one point or more. Hold of a rising D moved the most, at slow data slews and
towards the finer runs: sg13g2_dfrbp_1 at 29 of 144 points, by up to +1.74 ps (1.5741 ns data,
0.143 ns clock slew), sg13g2_dfrbp_2 at 26 of 144, up to +1.56 ps (2.5074 ns, 0.2675 ns), and
sg13g2_dfrbpq_1 at 24 of 120, up to +1.81 ps (1.8852 ns, 0.0808 ns). Hold of a falling D moved at 9,
5 and 6 points (up to +0.72, +0.69 and +0.67 ps). Setup of a rising D moved at 1, 2 and 2 points
(up to -0.51, +0.66 and +0.73 ps), and removal of sg13g2_dfrbpq_1 at one point (+0.56 ps). Setup
of a falling D and recovery moved by less than 0.5 ps on all three cells, and so did removal on
the other two.

The unseen-point gate runs at one third and two thirds along every interval of both axes,
crossed in each grid cell, so the last interval of each axis is covered too. Refinement probes
cell centres and edge midpoints, and characterisation runs the grid points, so none of the gate's
points was simulated before. The report gives that count per table, and a table with any such
point fails the gate.

The constraint sweep runs in 0.5 ps steps on each side of the table value, with a reference
probe of its own far from the sweep, so a written value whose limit holds to the bisection's
resolution gives 0.00 ps at a grid point when both references agree (Design review, row B6).
The constraint gate's points are, like the unseen-point gate's, neither
grid points nor refinement probes. The kit's constraint tables come from criteria of their own,
so the differences to them are reported and not bounded. Their largest, 116.4 ps on hold of a
falling D of sg13g2_dfrbpq_1, lies at 2.5 ns data slew and 18.6 ps clock slew.

Open items, including every cell, arc, use case and planted fault not built yet, are listed in
`signoff/pending`. Design review findings are kept in `doc/design_review.rst`.
