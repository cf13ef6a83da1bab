# Dicelo

Dicelo generates Muller C-element standard cells for the sky130A process kit
(`$PDK_ROOT/sky130A`) and signs them off as a library designer would: Magic and the kit's
KLayout deck for DRC, Magic extraction and netgen for LVS, ngspice on the extraction, a Liberty
characterised from the extraction, and the cell placed and routed in a real block by the
OpenROAD flow. One arrangement of rows is not clean: where our cells and kit cells trade places
across a shared VPWR, the kit's deck flags hvtp.1 and hvtp.2 (issue 27, below, on the unmet list). Each cell stands beside the kit's `sky130_fd_sc_hd__maj3_1` with its output fed
back, measured on the same benches.

The library `dicelo_hd` holds five C2 cells at x1 drive, each with its folder under `cells/`:

| cell | form | next state |
|---|---|---|
| `dicelo_hd__c2s_1` | Sutherland's ratioless C2 (feedback devices N3 to N5) | `(A & B) \| ((A \| B) & Y)` |
| `dicelo_hd__c2w_1` | Martin's C2 with a weak-feedback keeper (long keeper devices) | `(A & B) \| ((A \| B) & Y)` |
| `dicelo_hd__c2v_1` | Van Berkel's symmetric C2 (three-transistor feedback stacks) | `(A & B) \| ((A \| B) & Y)` |
| `dicelo_hd__c2bp_1` | asymmetric C2, B acts on the rising edge only | `A & (B \| Y)` |
| `dicelo_hd__c2r_1` | C2 with active-low reset `RESET_B` | `RESET_B & ((A & B) \| ((A \| B) & Y))` |

`reports/library.md` gives each beside maj3_1 fed back; the rest of the mission (other
cells, drives, the sizing loop, ...) is on the unmet list that CI prints.

## The two commands

On a fresh machine of this project's kind (the EDA tools, `$PDK_ROOT` and `$FLOW_HOME` as the
machine provides them):

```sh
make build     # the main job: set-up, every cell from source to sign-off, the block, the report
make test      # set-up, the same build, then the tests; .ci/run calls this
```

Both create a project-local Python environment in `.venv` from `requirements.txt` first.
`make views` rewrites the committed LEF, Liberty and Verilog model from a fresh build (use it
after a change to a cell, then commit what it wrote). Such a run compares each rewritten view
with itself: its report says it is a views run and those rows do not say "pass"; a plain
`make build` judges them.

CI (`.ci/run` on a clean clone with an empty HOME) of commit 60bb2bb (issues 35 and 36) under
`taskset -c 0,1` (2026-12-18 14:41 UTC, on an 8-core host, `make stress` of the same commit on
cores 4 to 7 for its first two minutes) was green in 616 s, 1151 CPU seconds in all (user +
system, /usr/bin/time): every step of the build passed, and 6275 tests passed with 34 expected
failures that are rows of the unmet list, each counting only as its listed miss. The five
Monte Carlo steps took 327 CPU seconds, the XOR step (now with its circuit comparison) 6.0 to
6.3 s a cell, and `python -m dicelo.cost` gave 128.4 CPU seconds per cell with the Monte Carlo
step and 63.0 s without it (55 % and 27 % of 7ae667f's 235.4 s). The same commit on all 8
cores, nothing else running (14:34 UTC): green in 319 s, the same test counts. The run of
568b526 below gave 181.3 s a cell, its Monte Carlo 475 CPU s, on the same code for those
steps: the host's load moves these figures by that much.

Before: CI of commit 568b526 (issues 26 to 32) under
`taskset -c 0,1` (2026-12-18 11:49 UTC, on an 8-core host, beside a second clean-clone run of
the same commit on cores 2 to 7) was green in 841 s, 1561 CPU seconds in all (user + system,
/usr/bin/time): every step of the build passed, and 6161 tests passed with 34 expected
failures that are rows of the unmet list; `reports/library.md`, `reports/<cell>.md` and
`reports/mc.md` are its reports. The run on cores 2 to 7 was green in 472 s (1692 CPU
seconds). In the 2-core run the five Monte Carlo steps took 475 CPU seconds (214 in the run of
a1d5a4d below: the static hold points of issue 30), and `python -m dicelo.cost` gave 181.3 CPU
seconds per cell with the Monte Carlo step and 86.4 s without it (96.7 s and 53.8 s at
a1d5a4d: more tests, the diagonal DRC contexts, every firing state and the static hold
points), 77 % and 37 % of 7ae667f's 235.4 s; not measured side by side with 7ae667f.

Before those changes: CI of commit a1d5a4d under `taskset -c 0,1`
(2026-12-18 07:39 UTC, on an 8-core host, beside the 7ae667f run below on cores 2 and 3) was
green in 484 s (`.ci/run`'s own wall time; 8 min 4 s with the environment's set-up), 867 CPU
seconds in all (user + system of the whole run, /usr/bin/time): every step of the build
passed, the Monte Carlo and the per-cell pin access gate included, and 5909 tests passed with
19 expected failures that are rows of the unmet list; `reports/library.md`, `reports/<cell>.md`
and `reports/mc.md` are its reports. On the same host the same day, 2-core clean-clone CI of
7ae667f (the commit before this work, without those two steps) took 1618 s and 2915 CPU
seconds (`taskset -c 0,1`, 04:06 UTC, green, 5661 passed, other work on the other cores), and
7ae667f with this work's CPU accounting below applied and nothing else (a measurement copy,
commit 2a08e31 outside this history) 1313 s and 2358 CPU seconds (`taskset -c 2,3`, 07:24
UTC, beside the a1d5a4d run). `.ci/run` stops a run past the specification's `[ci] time_limit_min`
(60).

On all 8 cores of the same host, with nothing else running, CI of a1d5a4d was green in 322 s
(2026-12-18 07:49 UTC, 5 min 22 s with the set-up, 999 CPU seconds; 5909 passed, 19 expected
failures); the tests' longest pole there is the stress block's routing (one test's set-up of
about two minutes).

Cost per cell: every step row of the build carries its CPU seconds beside its wall time
(`dicelo.tools.cpu_meter`: the CPU of each tool run, read when the tool is reaped, and of the
step's Python threads), tests/conftest.py records each test's CPU, CI prints pytest's 30
slowest tests, and `python -m dicelo.cost` (run by `make test`) prints CPU seconds per cell:
the cell's own steps, an equal share of the steps that serve the whole library (the Liberty,
the independent bench) and the tests whose id names the cell. The pair of 2-core runs above,
made side by side: a1d5a4d 53.8 s per cell without the Monte Carlo step and 96.7 s with it
(the Monte Carlo took 214 of the build's 472 CPU seconds; the per-cell pin access step, new
with issue 16, about 6 s a cell); 7ae667f's work (the measurement copy, which ran neither step) 235.4 s. Without
the Monte Carlo step the cost per cell is 23 % of 7ae667f's; with it, 41 %. (An earlier pair
of the same kind, not side by side, the measurement copy at 05:40 UTC and 59cf541 at 06:49 UTC:
270.4 s against 44.9 s without and 82.1 s with the Monte Carlo.)

The stress block (`tests/block/test_stress.py` routes it and its maj3_1 twin once and runs its
DRC and LVS; `make stress` does the same and writes reports/stress.md) is in the CI runs above
(its test's set-up took 118 s of the 2-core run of caa3daf).

Layout figures (`make bench` under `taskset -c 6` at commit 290c800, 2026-12-18 05:11 to
05:12 UTC, one core each (core 6 of an 8-core AMD EPYC host, the other cores busy with other
work), a clean tree; `reports/bench.md`), beside `make bench` of commit 7ae667f on the same
host and core (2026-12-18 04:10 to 04:13 UTC):

| cell | sites | at one site fewer | place + route + draw (s) | at 7ae667f (s) |
|---|---|---|---|---|
| dicelo_hd__c2s_1 | 8 | unsat | 3.5 | 15.9 |
| dicelo_hd__c2w_1 | 8 | unsat (7 sites are below the counting bound) | 2.2 | 2.4 |
| dicelo_hd__c2v_1 | 8 | unsat | 4.0 | 51.0 |
| dicelo_hd__c2bp_1 | 7 | unsat | 2.3 | 2.9 |
| dicelo_hd__c2r_1 | 10 | unsat | 10.3 | 80.6 |

The limit is 30 s ([bench] layout_s_max) and the target width maj3_1's 8 sites: every cell is
within the limit there; c2r_1's width is on the unmet list.  Every cell's `.mag` differs from
7ae667f's (the router changed). The committed LEF, Liberty and Verilog models are those of the
views run of 2026-12-18 10:39 UTC on commit fd5c199 (`make views CORES=2`: every arc from each
of its firing states, issue 26; layouts as at 7f2adbb); the CI run named above passed on the
views of 2026-12-18 05:14 UTC on commit 7f2adbb, which differ in c2bp_1's A fall and c2r_1's
RESET_B fall tables only. In that CI run
(two cores, beside the other cells' chains) the layout steps took 2.4 s (c2w_1) to 12.9 s
(c2r_1).

## What a build does

For each cell (`cells/<function>/<function>.toml`, every drive inside), each cell's chain of
steps 1 to 10 beside the other cells', one chain per usable core:

1. **Layout.** `dicelo/layout/place.py` places the devices with a CP-SAT model of OR-Tools (solver
   variables named after the devices: `a_MN3_4` puts MN3 in gate column 4, `f_MN3` draws it
   drain on the left, `X_4` is column 4's gate centre): order in the N and P rows, orientation
   for diffusion sharing, gate columns and their x positions on the 5 nm grid. Two gates sit
   as close as what lies between them allows in each row, from the rule table
   (`dicelo/layout/template.py`, `Template`): 0.36 um across a shared node without a contact (poly.2),
   0.42 um across a contacted one (licon.11a), 0.475 um where the diffusion changes width
   (poly.4 and poly.7), 0.94 um across a break (difftap.3); poly pads keep poly.2 to the lines
   and pads beside them and npc.2 to the cell edges. Widths are tried from a counting bound
   upwards; at each width the model's best placements (least net span) go to the router, and the
   first that routes is the cell. `dicelo/layout/route.py` routes li1 and met1 (with mcon) on the grid
   of contact positions and li1 y tracks, an exact model with every spacing of the drawn
   shapes (notches within one net included) as a fixed relation between grid nodes (each
   constraint block is commented): first in CP-SAT with flow connectivity and no dangling
   stub (`route_flow`; a routing, then fewer met1 edges and mcon from it within a
   deterministic-time budget), which routes all five cells; only a placement that CP-SAT
   leaves undecided within its budget goes to the same model in z3 (`route`, within its
   resource count), and a placement CP-SAT proves unroutable is dropped.
   `dicelo/layout/magwrite.py` draws the cell in the row template (2.72 um, 0.46 um sites, met1 rails
   0.48 um, pins on li1 at li1 track crossings, nwell, `scnmos`/`scpmos` devices so that Magic
   writes areaid.standardc over the cell) and writes a Magic `.mag`. Every dimension comes from
   the rule table `rules/sky130A.toml` (integer nm, the kit's rule name beside each). Device
   widths: every device is drawn at least 0.42 um wide (`gate_width_min`, difftap.2); a
   definition with a narrower device is refused before any solver runs, naming the cell and the
   device. The kit allows NMOS down to 0.36 um under areaid.standardc, the mission's minimum,
   but Magic then extracts such a device as `sky130_fd_pr__special_nfet_01v8`, which our
   schematics and benches do not name: widths from 0.36 up to 0.42 um are not offered, a row
   of the unmet list. The layout step runs in a fresh process on one core (`dicelo/layout/bench.py`) and is timed there: that
   time is the layout benchmark in the report; `make bench` runs it alone for every cell.
   The report gives the width reached and the verdict at one site fewer: `unsat` when the
   placement model has no placement there (so no layout exists under the model's rules), or
   `not proven` with the reason. Solver limits are counts from the specification's `[layout]`
   (conflicts and deterministic time for CP-SAT, z3's resource count), with a fixed seed and
   one worker; the same
   source gives a byte-identical `.mag` (tests/layout/test_determinism.py builds twice).
2. **GDS** from Magic (never committed). Every step that runs Magic on our cell (GDS, DRC,
   extraction, LEF) first reads our `.mag` strictly and fails when Magic did not read it in
   full: a line Magic stops at, a read warning about our cell, what Magic holds differing from
   the file, a `GDS_FILE` property or Magic's "Copying output" for our cell.
3. **Magic DRC, full style**, on the cell between two kit tap cells, on an abutment array
   (two rows, the upper flipped to share VPWR, the cell abutting itself and a kit cell on each
   side, taps at both ends) and on two diagonal contexts (issue 27: two rows sharing VPWR
   where our cell and kit cells trade places, the case and its mirror image side by side, with
   fill_1, and with inv_1 and nand2_1 meeting at the corner). Both DRC gates (this one and the
   next) fail a cell that has no shapes on one of the layers in the specification's
   `[layout_required]`.
4. **The kit's KLayout deck** (`sky130A_mr.drc`, feol, beol and offgrid on) on the tap and
   array contexts; it also fails when fewer rules ran than the specification's minimum. The
   diagonal contexts fail it for every cell (hvtp.1 and hvtp.2, below: not mended, on the
   unmet list), so the deck's gate does not judge them; tests/signoff/test_hvtp_diagonal.py
   holds them as strict expected failures that stand for that listed miss alone (below).
5. **Magic extraction and netgen LVS** against the schematic written for the cell in its folder,
   with the kit's netgen setup. A pass needs netgen's match line, no property or pin errors,
   and the same port order in both subcircuit lines and the cell definition.
6. **Extraction with parasitic capacitance** for simulation.
7. **LEF** from the layout; the committed LEF must equal it.
8. **Function after extraction**: ngspice at tt (25 C, 1.80 V) and ss (100 C, 1.60 V), one
   session per corner, walks every input transition and both hold states; the sampled output
   must equal what the cell's Verilog model gives under Icarus Verilog.
9. **XOR** of diffusion, poly and first metal against every sky130_fd_sc_hd cell
   (`dicelo/signoff/xor.py`, KLayout's Python module): both cells are flattened, and ours is
   taken in R0, MX, MY and R180. The cells are put on one another twice: by the lower-left
   corner of the abutment box (areaid.sc 81/4, else prBoundary 235/4), and by the lower-left
   corner of the bounding box of their diff and poly shapes. "First metal" is read both as li1
   and as met1: a kit cell equal on diff, poly and li1, or on diff, poly and met1 (`[xor]
   equal_sets`), under either alignment is a copy, and none may equal ours; the gate names the
   kit cell, the orientation, the equal layers and the alignment that found it. A copy edited
   on li1 alone or on met1 alone is found (issue 28's case, `tests/fixtures/c-xor-kit-copy`),
   and so is one whose abutment box was enlarged, removed or replaced. A cell equal to a kit
   cell on diff and poly alone, both metals differing, passes the XOR (the result names that
   kit cell as the nearest), so the same gate also compares **circuits** (issue 36's case,
   `tests/fixtures/c-xor-dummy-metals`: maj3_1 copied with a floating square added on li1 and
   one on met1 passed the XOR, yet it is maj3_1's circuit). Magic (the kit's magicrc) extracts
   our cell flat from the GDS the XOR reads, and netgen (the kit's setup) compares it with the
   netlist of every cell of the kit GDS (`[xor] kit_spice`: the sky130_fd_sc_hd netlist and the
   nine sky130_ef_sc_hd files). Both netlists are normalised first by data of `[xor]`: the Vt
   and "special" variants of a MOSFET are compared as one model (`circuit_fold`: a copy with its
   hvtp deleted, or with devices narrowed into the special models, is found), and devices that
   conduct nothing are dropped on both sides (`circuit_drop_shorted`: source and drain on one
   net; `circuit_drop_off`: an nfet's gate on VGND, a pfet's on VPWR), so a tied-off dummy
   device does not hide a copy; a device of another model, or a netlist line the reader does
   not know, fails the gate. The 28 kit cells left without a device (fills, taps, decaps) are
   not compared, and the result lists them. A kit cell that netgen matches with ours, sizes
   aside (a match with property errors counts), fails the gate (`[xor] max_same_circuit` 0),
   named with whether its sizes are ours; a comparison whose output has neither netgen's match
   nor its mismatch line fails as undecided. A cell equal to a kit cell on diff and poly with
   both metals differing therefore passes only when it is wired as another circuit. What still
   passes: a kit cell with a device added that conducts (another circuit to both checks), a kit
   cell edited on diff or poly into another circuit, and a dummy device whose gate is tied off
   through a net not named VGND or VPWR with its source and drain on two nets (the off rule
   goes by net name). The tests (`tests/signoff/test_xor_circuit.py`) build the case, the case
   with its hvtp deleted, with a tied-off dummy nfet, with every diff 10 nm narrower on each
   long side, and nand2_1 as a mirrored subcell with the two squares: the gate fails each,
   naming the kit cell. The circuit part is one Magic extraction and one netgen run per cell
   (418 comparisons, each after netgen's `reinitialize`, since netgen alters the cells it
   compares): in the build of 2026-12-18 14:26 UTC (`make build CORES=4`, branch fix36: commit
   8728cd3 with this change) the XOR step took 6.0 to 6.3 s wall and 6.0 to 6.3 s CPU per
   cell (netgen 5.4 to 5.5 s of it), against 0.1 to 0.4 s for the XOR alone in the build of
   2026-12-18 13:51 UTC on 8728cd3.
10. **Monte Carlo hold, overwrite and static hold** (`dicelo/char/mc.py`, below) on the extraction with
   parasitic C, at every mismatch corner of `[mc]` for the cell; a views run runs it too.
Then for the library: **Liberty** at tt and ss characterised from the extraction (committed
figures within 1 % or 0.5 ps of the regenerated ones), with a `statetable` for each
state-holding cell (from the definition's `next_state`; internal pin `IQ`, Y's `state_function`)
and `internal_power` tables for each arc (pJ: energy drawn from the supply over the output
transition minus 0.5 C VDD^2, the kit's convention; energy of input events that leave the output
unchanged is not characterised and is on the unmet list); OpenSTA and Yosys read both files in
the tests. An arc written without a `when` bounds every state it fires from: both benches'
walks fire each arc from every stable state from which its edge flips the output (from the
cell's `next_state`: c2bp_1's A fall from Y=1 with B=1 and with B=0, c2r_1's RESET_B fall from
Y=1 with (A, B) = (1, 1), (1, 0), (0, 1)), nearest state first, and each table entry (delay,
transition, internal power) is the greatest over those states; the independent bench does the
same by its own code and judges every entry against that greatest. The report's figures are
the greatest over every state, and a worst figure names its state where the arc fires from
several. Issue 26's case (`tests/fixtures/c-lib-states`) is run by
`tests/char/test_case_lib_states.py`: the main bench simulates each row's state again, both
benches must agree with the case's figures, and the committed Liberty must bound the greatest
state within the independent limit; the Liberty entries of commit ad14a2e fail it. The **Verilog model** takes its delays from the Liberty. An **independent bench**
re-simulates every entry of every table (delay, transition and internal power of both arcs at
every slew and load, both corners; capacitances and leakage) and each must agree within the
specification's `[tolerances] independent_*` limits (1 % or 0.5 ps for times); the report gives
how many entries were compared. The independent bench takes its stimulus and measurement from
the Liberty file it judges, by code of its own (`dicelo/char/libframe.py`), never from the main
bench's settings or measurement: the file's units, `nom_voltage`, `nom_temperature`, slew
thresholds by edge, `slew_derate_from_library`, input and output delay thresholds by edge and
its tables' `index_1`/`index_2` set the bench's supply, input ramps and measurement levels (a
ramp at index value s runs 0-100 % in s x derate / (upper - lower); a measured transition is
filed as measured / derate); the kit model header's `.temp` must equal `nom_temperature`; a
header missing one of these keys, or with one unreadable, fails the check. In a build the step
judges both the committed Liberty and the one the build's Liberty step just characterised
(`build/liberty/<corner>/`), so a wrong ramp, threshold or transition measurement in the
characterisation fails it whether or not a views run rewrote the committed files.
`tests/char/test_indep_case.py` runs issue 29's case (`tests/fixtures/c-indep-ramp`) and two
plants of its kind (`tests/cases/indep_plants`: delays timed at 40 %, 10-90 % transitions filed
as 20-80 %), each applied to a copy of the tracked files that characterises `dicelo_hd__c2s_1`
at tt: each must fail naming entries, the copy without a patch must pass. Both benches still
read the same kit model section and run ngspice the same way (only `.temp` is checked against
the Liberty): a row of the unmet list. Both benches run one instance per ngspice session (per cell,
corner, input and table point), as many sessions at once as usable cores, each reading only the
kit's FET models it uses; the time step follows ngspice's error control (`[charlib] tran_*`).
`python -m dicelo.char.simacc` compares every Liberty entry of two such settings within a quarter of
the independent limits (`reports/sim_accuracy.md`: the present setting against the former fixed
2 ps step). The **figures beside maj3**
(every delay, transition, switching energy and leakage figure of both cells re-simulated by
the independent bench), and
the **block**: a Muller pipeline control in `block/` whose five stages are the library's five
cells (the reset cell first, its `RESET_B` from the input `reset_b`; kit inverters on the
acknowledges), placed and routed by the flow in `$FLOW_HOME` on sky130hd with our LEF, Liberty
and GDS, its merged GDS through Magic DRC, the kit's KLayout deck and Magic/netgen LVS, and
OpenSTA on it with the state-holding loops cut in the SDC at each stage's B->Y arc but the
last's: the STA step fails unless the arcs OpenSTA disables are exactly those the SDC names,
times every other arc by its Liberty timing type and edge (rise-only, clear), and checks that
OpenSTA reads our statetable's internal pin at every corner.

The build writes `reports/library.md` (every cell beside maj3), `reports/<cell>.md` (area, delay, energy and leakage at both corners beside
maj3, the sign-off verdicts, each step's wall and CPU time, and the run that made it) and prints the
**unmet list**: every figure not met and every cell, row and fault of the mission not built yet.

**Monte Carlo hold and overwrite** (`dicelo/char/mc.py`, `python -m dicelo.char.mc <cell>`, step 10 of
each cell's chain): the kit's mismatch sections (tt_mm and ss_mm for every cell, sf_mm and
fs_mm too for the ratioed Martin cell), N copies of the cell's extraction with parasitic C,
each copy with its own sources. N follows from the specification's yield target and
confidence (`[mc]`: 99 % at 90 %, 230 samples); a corner run with fewer samples is below
target. A corner's samples run in sessions of `[mc] chunk_samples` (115: two sessions a
corner, one thread each, in the cell's chain), session k with `setseed seed * 1000 + k`
before its deck is read, each sample indexed over the whole corner; each session reads only
what the netlist needs of the kit's section (its parameter lines and the two FET
subcircuits: the same figures, sample for sample, as the whole section) and solves with KLU.
Each sample must keep Y within 10 % of VDD of its rail over both hold phases and reach the new
rail within the corner's `overwrite_ns_max`; every failing sample is printed. A hold phase is
1.25 ns, so a cell that keeps a state only on a node's charge would pass it (issue 30). Each
sample is therefore also judged on static hold: for every state in which `next_state` holds Y
whichever its value (A != B for the symmetric C2s and for c2r_1 with RESET_B=1, A=1 B=0 for
c2bp_1), with Y=0 and with Y=1, one DC operating point per state runs in the same session
after the transient, on the same copies: each sample's inputs are set to the state, Y is
started at the state's rail by `.nodeset` and then released, and Y must end within `[mc]
hold_swing_frac` of VDD of that rail (for the Y=0 states every source is raised by VDD, so that
one nodeset value starts Y at the ground rail). Each point reports its rails and inputs; a
missing or garbled point fails the step, and a cell with a feedback loop that does not pass
through Y is refused (Y alone could not start its state). `tests/char/test_mc.py` lays out and
extracts issue 30's planted cell (`tests/fixtures/c-mc-static-hold`) in a copy of the project
and runs its Monte Carlo at ss with 230 samples: it must fail A=0 B=1 Y=1 and A=1 B=0 Y=1 in
every sample, and at tt, sf and fs, four samples each, A=0 B=1 Y=1 must fail in every sample. The static points
made a 115-sample session 20 % (c2bp_1), 42 % (c2w_1) and 85 % (c2r_1) longer (side-by-side
runs of 2026-12-18 11:36 UTC, one core each), so the Monte Carlo CPU figures below predate
this check.
`reports/mc_step.md` gives where a session's time went and the settings compared (a step set
by accuracy did not match the 20 ps step on the Martin cell; it stays). The whole Monte Carlo
(12 corners, 24 sessions) took 265 CPU seconds and 145 s of wall time on 2 cores (run of
2026-12-18 04:35 UTC, commit a381e7e, cores 4 and 5 of a busy 8-core host); the code of
7ae667f (one session per corner, the whole section, Sparse 1.3) took 626 CPU seconds and
334 s on the same cores (04:37 to 04:43 UTC) with the same figures at the same seed, and had
taken the 2-core clean-clone CI of 3fac807 past its 60 minutes as a build step. In the 2-core
clean-clone CI of a1d5a4d named above the five Monte Carlo steps took 214 CPU seconds (28.5 s
for c2bp_1's two corners to 59.6 s for c2r_1's). `reports/mc.md` is that run's report: every cell holds and
overwrites in all 230 samples at every corner but dicelo_hd__c2w_1 at sf_mm (fast N, slow P),
where 4 samples overwrite Y to 0 later than the 1.0 ns limit (slowest 1.183 ns; 98.26 %),
below the target and on the unmet list.

**Rows beside the kit's (issue 27): not mended.** Every sky130_fd_sc_hd cell draws hvtp
(78/44) across its whole width from 1.25 um to its top edge (its pull-ups are
pfet_01v8_hvt); our cells (pfet_01v8 pull-ups) draw none. Where our cell and kit cells trade
places in two rows sharing VPWR (`tests/fixtures/c-hvtp-diagonal`), the kit cells of the two
rows meet corner to corner beside ours, and the kit's deck flags hvtp.1 and hvtp.2 (2 items
each per corner) for every cell of the library; Magic drc(full) passes, and the kit's maj3_1
in our cell's place passes the deck. So a block that places our cells among kit cells can
fail the kit's deck: the dense stress block does (reports/stress.md). No drawing within the
row template mends it: hvtp in our top corners fails at some offset of two of our cells in
the two rows, because a site (0.46 um) is less than twice hvtp.1 = hvtp.2 = 0.38 um; hvtp
across the whole top edge, 0.38 um high, must keep hvtp.4's 0.18 um (sky130A.lydrc) from our
pfet_01v8 gates, which would then have to end by 2.16 um, where the template's P row (1.85 to
2.485 um) leaves 0.31 um below that, under the 0.42 um minimum gate width. A mend needs a new
vertical plan (one poly-contact track, a lower P row, an hvtp band along the top edge) with
a placer and router for it, or hvt pull-ups inside the kit's hvtp (the standby-variant row,
not built). The Magic gate runs the diagonal contexts and passes them;
tests/signoff/test_hvtp_diagonal.py holds them on the kit's deck for every cell as strict
expected failures, with maj3_1 as the control and a copy of maj3_1 without hvtp that must
fail. The rule table holds hvtp.1, hvtp.2 and hvtp.4, each tested against the kit's
checkers. The unmet list carries the row (stress block run of 2026-12-18 10:31 UTC).

A listed miss covers that finding and nothing else (issue 35): `dicelo/listed.py` states it as
data (hvtp.1 and hvtp.2, two items of each at each point where two kit cells' hvtp meet corner
to corner), and `dicelo.signoff.klayout_drc.listed_miss_problems` compares a deck result with
it: the points are found in the judged GDS itself (the kit cells' hvtp boxes, two opposite
quadrants covered at a point), every item of hvtp.1 and hvtp.2 must hold one of them (an item
the deck reports in a kit cell's own coordinates, under one of that cell's placements), the
counts must be two per point, and any other rule is a new fault. The stress block's sign-off
(`make stress`, reports/stress.md) says for its deck gate whether the miss is exactly the listed
one or "NOT the listed miss" with the difference; in the tests, the stress block's deck gate,
the case compositions and the build's KLayout step on the diagonal contexts are strict expected
failures that count only when the result is exactly the listed miss (tests/_listed.py: the test
raises `ListedMiss` then, and an assertion naming the difference otherwise, which fails CI; a
crash or a pass fails too). Issue 35's case (`tests/fixtures/c-stress-new-violation`): input B
(a deck result of hvtp.1: 2, hvtp.2: 2, nsdm.2: 2 on a layout of two kit fill cells meeting
corner to corner) fails naming nsdm.2, with one item more, fewer or a site away of each listed
rule; input A (one nsdm square planted in a copy of the routed stress block's GDS, its sign-off
run again on the copy) fails naming nsdm.2 while Magic DRC and LVS pass. The place of the
stress block's meeting point moves between runs of the flow: (7.82, 10.88) um in the run of
10:31 UTC on 8 cores, (20.24, 21.76) um in the run of 14:06 UTC of commit 8728cd3 on 4 cores (routed
wirelength 394 and 403 um), one such point each time, so the listed miss names no coordinates.
`tests/test_listed.py` fails on an expected failure marked any other way in the tests.

## Layout of the repository

- `spec/dicelo.toml`: the specification; every limit a gate or test applies is read from it,
  tool time-outs included, and `.ci/run` stops a CI run past `[ci] time_limit_min`.
- `rules/sky130A.toml`: the rule table.
- `cells/<function>/`: the cell definition (ports, devices, W/L, nets), the LVS schematic written
  for the cell (not generated), the generated LEF and Verilog model.
- `lib/`: Liberty files, one per corner.
- `block/`: the routed block's Verilog, flow configuration (the platform's defaults for
  placement and routing: no PLACE_DENSITY, padding or routing-layer override) and SDC;
  `block/stress/`: the dense stress block (issue 16: [block] cells repeated [block_stress]
  copies = 6 times, 30 stages, CORE_UTILIZATION 40, the platform's defaults otherwise) and its
  maj3_1 twin, generated by `dicelo.block.stress.write_sources`.
- `dicelo/`: the Python package, one package per stage, imports running one way (each
  package's `__init__.py` says what it owns and, in its `May import` line, which packages it
  may import; `tests/test_imports.py` fails on an import against those lines or on any import
  circle):
  - `dicelo/layout/`: rule table, row template, placement, routing, .mag writer, the rule
    table's patterns for the kit's checkers, the layout benchmark (`python -m
    dicelo.layout.bench`, `make bench`); imports no other package;
  - `dicelo/signoff/`: Magic, the kit's KLayout deck, extraction and LVS, XOR, LEF check, the
    placement contexts, function after extraction (`python -m dicelo.signoff.funcsim`), the
    kit's checkers on the rule-table patterns; may import layout;
  - `dicelo/char/`: characterisation (`python -m dicelo.char.charlib`), the Liberty writer and
    reader, the Liberty step (`python -m dicelo.char.liberty_step build|check`), the Verilog
    model (`python -m dicelo.char.verilog_model`), Monte Carlo (`python -m dicelo.char.mc`),
    the figures beside maj3 (`python -m dicelo.char.compare_ref`), `python -m
    dicelo.char.simacc`; may import signoff and layout;
  - `dicelo/block/`: the OpenROAD flow, STA, the block's sign-off (`python -m
    dicelo.block.block_signoff`), the per-cell pin access gate (`python -m
    dicelo.block.pin_access`: OpenROAD's pin_access on each cell beside itself and kit cells,
    a build step after the LEF step), the stress block and its maj3_1 twin (`python -m
    dicelo.block.stress`, `make stress`, reports/stress.md); may import char, signoff and layout;
  - at the top, above every package: `build.py` (`make build`), `report.py`, `unmet.py`
    (`python -m dicelo.unmet`), `cost.py` (`python -m dicelo.cost`); below every package (each
    may import them, they import none): `spec.py`, `paths.py`, `tools.py`, `ngspice.py` (the
    ngspice runner of both the function gate and characterisation), `kit.py` (the kit's
    GDS, its cells beside ours, the .mag grid) and `logic.py` (the cell's logic from its
    `next_state`: the expression parser, the next-state function, settling, the stable states
    and the arcs by edge, which characterisation, the Liberty writer, the Verilog model and the
    function gate all read).
- `tests/`: pytest (`pytest tests`), a folder per stage where a test file belongs to one
  (`tests/layout/`, `tests/signoff/`, `tests/char/`, `tests/block/`), the build's and the
  package's own tests at the top; test inputs written here in `tests/cases/`.

## Notes on the stack

- ortools (CP-SAT), z3-solver, numpy, scipy, pytest and the klayout module come from PyPI into
  `.venv`. CP-SAT places: with one worker and a fixed seed its search repeats, its limit is a
  count of conflicts, and it proves c2s_1 infeasible at 6 and 7 sites within 1810 conflicts
  in all (report of the 2-core CI run of 32530c8); the placement solves run without CP-SAT's
  LP relaxation (`[layout] place_linearization_level = 0`), which took c2r_1's solves at 9
  and 10 sites from 7.9 s and 28.6 s to 0.9 s and 2.3 s with the same verdicts (runs of
  2026-12-18 on core 6). The same routing written as one CP-SAT model with the placement
  (flow and level connectivity, runs of 2026-12-17) did not decide c2s_1 within 100 000
  conflicts; placement and routing are therefore two models, which is on the unmet list.
  The router was a z3 model first until 2026-12-18: z3 spent 200 000 000 resources without
  routing placements of c2v_1 (eight signal nets) that the routing model alone in CP-SAT
  routes, and a z3 attempt that failed cost 5 to 6 s of c2v_1's and c2r_1's layouts before
  CP-SAT routed them. The CP-SAT router runs with `cut_level` 0 (no cuts in its LP) and
  requires every non-terminal node of a net to end two of its wires; with both, its first
  routing of c2v_1's placement took 2.6 s where it had taken 13 to 20 s (runs of 2026-12-18
  on core 6). z3, when it runs, runs simplify, solve-eqs and its SMT core as one tactic:
  z3's QF_LIA solver is faster but runs sub-tactics under time limits, and its routing of
  c2s_1 changed with the machine's load (runs of 2026-12-17).
- The flow's `make lvs` fails as installed; the block is signed off with Magic and netgen.
- The in-cell routing uses met1 (with mcon) where li1 cannot cross the band of poly pads; that
  met1 is an obstruction in the LEF, or part of a pin's shape where it is the pin's net.
  `dicelo.layout.access` measures, on the drawing, each cell's met1 area outside the rails
  and each signal pin's li1 access points (crossings of the kit's li1 tracks where an mcon
  lands on the pin's li1 and its met1 and the via1 landing over it keep m1.2 to other
  nets' met1, [template] via1_landing_nm; the definition is in
  its docstring and tests/cases/access/made_up.json); the layout summary, the report's
  layout section and `reports/bench.md` give them, and a pin without one is a row of the
  unmet list (issue 16; the router does not yet keep them).
