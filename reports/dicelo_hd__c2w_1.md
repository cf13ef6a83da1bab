# dicelo_hd__c2w_1

Made by the build run 2026-12-18T11:49:12Z commit 568b526 on vm (2 cores usable).

## Layout

- width: 8 sites, 3.68 x 2.72 um; target: 8 sites (met)
- at 7 sites (one fewer): unsat: 7 sites are below the counting bound (proven minimal under the model's rules)
- lower bound: 8 sites (the model was not asked below it)
- solver counts: placement_solves 1, conflicts 45, branches 793, routed 1, widths (8: 1 placement(s) tried, routed), router cp-sat
- met1 inside the cell outside the rails: 0.8426 um2 (dicelo.layout.access)
- pin A: met1 0.1024 um2, 1 li1 access point(s): (2.99, 1.19)
- pin B: met1 0.1024 um2, 1 li1 access point(s): (2.99, 1.53)
- pin Y: met1 0.3701 um2, 4 li1 access point(s): (0.69, 1.53) (1.15, 1.53) (1.61, 1.53) (2.07, 1.53)
- layout benchmark (place, route, draw on one core): 1.87 s, limit 30.0 s (met); run of 2026-12-18T11:52:15Z, commit 568b52655916, host vm, AMD EPYC, core 0

## Beside sky130_fd_sc_hd__maj3_1 (output X fed back to input C)

Same benches: input slew 0.050 ns (20-80 %), load 5.0 fF; ours from dicelo_hd__c2w_1.spice (Magic extraction with parasitic C), the kit cell extracted from its own layout.

| figure | corner | dicelo_hd__c2w_1 | sky130_fd_sc_hd__maj3_1 |
|---|---|---|---|
| area (um2) | - | 10.010 | 10.010 |
| rise delay (ns), worst arc | tt | 0.2036 | 0.1982 |
| fall delay (ns), worst arc | tt | 0.4520 | 0.3809 |
| energy, output rise (fJ), worst arc | tt | 45.0683 | 31.9442 |
| energy, output fall (fJ), worst arc | tt | 42.8908 | 25.0219 |
| leakage, mean of states (nW) | tt | 0.1413 | 0.0063 |
| rise delay (ns), worst arc | ss | 0.3005 | 0.3186 |
| fall delay (ns), worst arc | ss | 0.5473 | 0.6475 |
| energy, output rise (fJ), worst arc | ss | 36.1390 | 25.3876 |
| energy, output fall (fJ), worst arc | ss | 29.1732 | 19.6696 |
| leakage, mean of states (nW) | ss | 1.1040 | 0.0103 |

## Liberty against the independent bench

- tt: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: B->Y fall_transition[1][2] at 0.09 of it; bench 34.9 s
- ss: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: B->Y rise_transition[2][2] at 0.09 of it; bench 33.7 s

## Sign-off

- Magic DRC, full style (between taps; abutment array; the diagonal contexts of issue 27): pass
- kit KLayout deck (feol, beol, offgrid; between taps; abutment array; the diagonal contexts fail it: unmet list): pass
- Magic extraction + netgen LVS, port order held: pass
- ngspice on the extraction against the Verilog model: pass
- XOR of diff, poly and first metal (li1 or met1) against every kit cell: pass
- OpenROAD pin access beside itself and kit cells (dicelo.block.pin_access): pass; access points per signal pin, fewest over the R0 and MX rows: A 5, B 5, Y 8
  - kit cells compared: 446; equal: 0

## Routed block

- flow (OpenROAD, sky130hd): 54.7 s; route DRC 0, antenna violations 0
- Magic DRC (full) on the merged GDS: 0 errors
- kit KLayout deck: 0 items over 236 rules
- Magic extraction + netgen LVS against the routed netlist: match
- OpenSTA: arcs disabled (every one named by the SDC): c_1 B Y, c_2 B Y, c_3 B Y, c_4 B Y
- OpenSTA: internal state pins read from our Liberty: tt dicelo_hd__c2r_1, dicelo_hd__c2s_1, dicelo_hd__c2bp_1, dicelo_hd__c2w_1, dicelo_hd__c2v_1; ss dicelo_hd__c2r_1, dicelo_hd__c2s_1, dicelo_hd__c2bp_1, dicelo_hd__c2w_1, dicelo_hd__c2v_1
- OpenSTA tt: setup slack 7.550 ns, hold slack 1.192 ns
- OpenSTA ss: setup slack 6.959 ns, hold slack 1.295 ns
- sign-off wall: 8.8 s (cells 0.0 s, magic_drc 1.2 s, klayout_drc 4.3 s, lvs 1.8 s, sta 1.4 s)

## Steps, wall time and CPU time

CPU: user + system seconds of the step's tool runs and Python threads (dicelo.tools.cpu_meter); a step that serves every cell counts once here.

| step | result | wall (s) | CPU (s) |
|---|---|---|---|
| dicelo_hd__c2w_1: layout (place, route, draw) | pass | 2.4 | 2.4 |
| dicelo_hd__c2w_1: GDS | pass | 0.3 | 0.3 |
| dicelo_hd__c2w_1: Magic DRC (full) | pass | 3.5 | 3.5 |
| dicelo_hd__c2w_1: KLayout DRC (kit deck) | pass | 4.1 | 4.0 |
| dicelo_hd__c2w_1: extraction and LVS | pass | 0.4 | 0.4 |
| dicelo_hd__c2w_1: extraction with parasitic C | pass | 0.3 | 0.3 |
| dicelo_hd__c2w_1: LEF | pass | 0.3 | 0.3 |
| dicelo_hd__c2w_1: pin access (OpenROAD pin_access beside itself and kit cells) | pass | 4.0 | 4.0 |
| dicelo_hd__c2w_1: function after extraction (tt, ss) | pass | 0.5 | 0.5 |
| dicelo_hd__c2w_1: XOR against the kit's cells | pass | 0.1 | 0.1 |
| dicelo_hd__c2w_1: Monte Carlo hold and overwrite | pass | 107.0 | 106.9 |
| Liberty (tt, ss) from extraction | pass | 34.3 | 67.1 |
| dicelo_hd__c2w_1: Verilog model from Liberty | pass | 0.0 | 0.0 |
| independent bench against Liberty | pass | 35.0 | 69.2 |
| sky130_fd_sc_hd__maj3_1: figures on our benches | pass | 9.1 | 17.0 |
| dicelo_hd__c2w_1: figures beside sky130_fd_sc_hd__maj3_1 | pass | 0.0 | 0.0 |
| block: place and route, sign-off, STA | pass | 63.6 | 67.3 |

The build's whole process tree: 831.4 s CPU.
