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

Each pair of neighbouring stages forms a loop `c_k.Y -> c_(k+1).A -> c_(k+1).Y -> i_(k+1) -> c_k.B`.
The SDC cuts every such loop at the inner inverters (`i_2 .. i_n`) with `set_disable_timing`,
so all arcs of every C-element stay in the timing graph. OpenSTA 3.1.0 still reports the loops
(it finds them on the netlist's structure, whatever the SDC disables) and would disable an arc
of its own choosing on each; dicelo.sta sets `sta_dynamic_loop_breaking` so that the SDC's cut
is the only one, and checks that it lies on every loop OpenSTA lists.

## Pins

The flow writes top-level pin shapes on the pin datatype only (no drawn metal under them).
In a trial run of this configuration with the flow's default pin placement (on a kit-cells-only
variant of the netlist, in build/, made before our cell's views existed), a pin on a side edge
was on met3 and the router's short drawn met3 stub there was below met3's minimum area: the kit's KLayout deck
reported `m3.6` (Magic's full-style DRC reported no error on the same GDS). `io_pins.tcl` puts all
signal pins on the top and bottom edges, on met2.

## Running

    .venv/bin/python -m dicelo.block_signoff --cores 2

runs the flow into build/block/flow/ and the sign-off (Magic DRC full style, the kit's KLayout
deck, Magic extraction + netgen LVS against `write_verilog -include_pwr_gnd`, OpenSTA at every
corner with parasitics extracted by OpenRCX using the corner's rule set from `[sdc.corner_rc]`)
into build/block/signoff/.
