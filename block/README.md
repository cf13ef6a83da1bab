# The Dicelo block: a Muller pipeline control in a routed block (sky130hd)

`dicelo_muller3` is a 3-stage Muller pipeline control (`[block] stages` in spec/dicelo.toml):
stage k is `c_k = C(c_(k-1), ~c_(k+1))` with `c_0 = rin` and `c_(n+1) = ain`; `aout = c_1`,
`rout = c_n`. Each C-element is our `dicelo_hd__c2s_1`; each acknowledge input goes through
the kit's `sky130_fd_sc_hd__inv_1` (`i_k` inverts `c_k`, `i_(n+1)` inverts `ain`).

| File | What | Written by |
|---|---|---|
| `dicelo_muller3.v` | structural Verilog, cells instantiated by name | `dicelo.flow.write_block_sources()` from the spec |
| `constraint.sdc` | virtual clock, IO delays, input transition, load, derates, max transition/capacitance/fanout, loop cut | `dicelo.flow.write_block_sources()` from the spec |
| `config.mk` | OpenROAD-flow-scripts configuration (platform sky130hd, die 50 x 50 um, OR_SEED) | by hand |
| `pre_floorplan.tcl` | `set_dont_touch` on the C-elements and inverters | by hand |
| `io_pins.tcl` | signal pins on the top and bottom edges (met2) | by hand |

The generated files are checked against the spec by tests/test_block_sdc.py and again by
`dicelo.flow.run_block` before the flow runs.

## Loops

Each pair of neighbouring stages forms a loop
`c_k.Y -> c_(k+1).A -> c_(k+1).Y -> i_(k+1) -> c_k.B -> c_k.Y` (k = 1 .. n-1).

OpenSTA 3.1.0 levels its timing graph on the netlist's structure: its levelizer does not read
`set_disable_timing`, so it finds these loops whatever the SDC disables and disables one arc
on each (reason `loop` in `report_disabled_edges`). With an SDC that cut the loops at the inner
inverters (`set_disable_timing [get_cells {i_2 i_3}]`) a session of dicelo.sta's script on
this netlist (2026-12-17 15:12 UTC, commit 73c2a8d, committed Liberty files) reported
`i_2 A Y constraint`, `i_3 A Y constraint` and also `c_1 B Y loop`, `c_2 B Y loop`: two cuts
per loop, one of them named nowhere (its disabled-edge section is kept in
tests/test_sta.py::test_cut_at_the_inverters_fails).

The SDC therefore cuts each loop at the arc `B -> Y` of `c_k` (k = 1 .. n-1), where stage
k+1's acknowledge enters stage k:
`set_disable_timing -from B -to Y [get_cells {c_1 c_2}]`. On the source netlist
(tests/test_sta.py::test_real_run_disables_exactly_the_sdc_cut) OpenSTA then reports exactly
`c_1 B Y constraint, loop` and `c_2 B Y constraint, loop`: its own loop breaking lands on the
arcs the SDC names. So it did on the routed block (dicelo.flow.run_block and
dicelo.block_signoff.signoff_block into build/S_block, 2026-12-17 15:23 UTC, commit 654df34,
2 cores: routed clean, Magic DRC and the kit's deck 0, LVS match, worst setup slack 8.024 ns
at tt and 7.524 ns at ss, worst hold slack 1.246 ns and 1.365 ns, internal pin IQ at both
corners). dicelo.sta fails the STA step unless the arcs OpenSTA reports as disabled,
for any reason, are exactly the arcs the SDC names, each with reason `constraint`; an SDC
without the cut fails it (OpenSTA's `loop` edges are then named by nothing).

What stays timed: `A -> Y` of every stage, `B -> Y` of the last stage (from `ain` through
`i_(n+1)`), and every inverter. A path through `i_2 .. i_n` ends at a cut arc, so no
constrained path crosses those inverters; the STA step checks a timed path through every
C-element arc that a constrained path crosses (`dicelo.sta.timed_arcs`).

The same session lists our cell's pins from each corner's Liberty as OpenSTA read them; the
internal pins it reports (the state pin of the Liberty's `statetable`) must be those the file
declares, at every corner.

## Pins

The flow writes top-level pin shapes on the pin datatype only (no drawn metal under them).
`io_pins.tcl` puts all signal pins on the top and bottom edges, where the flow places them on
met2: `rin` and `aout` at the bottom, `rout` and `ain` at the top.

An earlier note here said that a met3 pin on a side edge failed the kit's KLayout deck (`m3.6`,
met3 area); it named no run. A run of this configuration with the flow's default pin placement
instead (`PRE_IO_PLACEMENT_TCL=` on make's command line; build/S_pins, 2026-12-17 15:20 UTC, commit
1a1ea81 with this change's files uncommitted) put `rin` and `aout` on met3 at the left edge, and the kit's
deck (feol, beol, offgrid: 236 rules, via dicelo.klayout_drc) reported no item on its GDS. The
pin placement of `io_pins.tcl` is kept as the block's choice, not as a fix for a rule.

## Running

    .venv/bin/python -m dicelo.block_signoff --cores 2

runs the flow into build/block/flow/ and the sign-off (Magic DRC full style, the kit's KLayout
deck, Magic extraction + netgen LVS against `write_verilog -include_pwr_gnd`, OpenSTA at every
corner with parasitics extracted by OpenRCX using the corner's rule set from `[sdc.corner_rc]`)
into build/block/signoff/.
