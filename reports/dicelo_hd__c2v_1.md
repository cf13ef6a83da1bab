# dicelo_hd__c2v_1

Made by the build run 2026-12-18T11:49:12Z commit 568b526 on vm (2 cores usable).

## Layout

- width: 8 sites, 3.68 x 2.72 um; target: 8 sites (met)
- at 7 sites (one fewer): unsat (proven minimal under the model's rules)
- lower bound: 6 sites (the model was not asked below it)
- solver counts: placement_solves 3, conflicts 3555, branches 22206, routed 1, widths (6: INFEASIBLE, 7: INFEASIBLE, 8: 1 placement(s) tried, routed), router cp-sat
- met1 inside the cell outside the rails: 2.9699 um2 (dicelo.layout.access)
- pin A: met1 0.1024 um2, 0 li1 access point(s)
- pin B: met1 0.1024 um2, 0 li1 access point(s)
- pin Y: met1 0.8215 um2, 0 li1 access point(s)
- layout benchmark (place, route, draw on one core): 4.09 s, limit 30.0 s (met); run of 2026-12-18T11:52:11Z, commit 568b52655916, host vm, AMD EPYC, core 1

## Beside sky130_fd_sc_hd__maj3_1 (output X fed back to input C)

Same benches: input slew 0.050 ns (20-80 %), load 5.0 fF; ours from dicelo_hd__c2v_1.spice (Magic extraction with parasitic C), the kit cell extracted from its own layout.

| figure | corner | dicelo_hd__c2v_1 | sky130_fd_sc_hd__maj3_1 |
|---|---|---|---|
| area (um2) | - | 10.010 | 10.010 |
| rise delay (ns), worst arc | tt | 0.1359 | 0.1982 |
| fall delay (ns), worst arc | tt | 0.1437 | 0.3809 |
| energy, output rise (fJ), worst arc | tt | 27.1753 | 31.9442 |
| energy, output fall (fJ), worst arc | tt | 23.6114 | 25.0219 |
| leakage, mean of states (nW) | tt | 0.1940 | 0.0063 |
| rise delay (ns), worst arc | ss | 0.1935 | 0.3186 |
| fall delay (ns), worst arc | ss | 0.2062 | 0.6475 |
| energy, output rise (fJ), worst arc | ss | 21.8472 | 25.3876 |
| energy, output fall (fJ), worst arc | ss | 18.7719 | 19.6696 |
| leakage, mean of states (nW) | ss | 1.5676 | 0.0103 |

## Liberty against the independent bench

- tt: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: B->Y rise_transition[0][0] at 0.07 of it; bench 34.9 s
- ss: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: A->Y rise_transition[1][0] at 0.07 of it; bench 33.7 s

## Sign-off

- Magic DRC, full style (between taps; abutment array; the diagonal contexts of issue 27): pass
- kit KLayout deck (feol, beol, offgrid; between taps; abutment array; the diagonal contexts fail it: unmet list): pass
- Magic extraction + netgen LVS, port order held: pass
- ngspice on the extraction against the Verilog model: pass
- XOR of diff, poly and first metal (li1 or met1) against every kit cell: pass
- OpenROAD pin access beside itself and kit cells (dicelo.block.pin_access): pass; access points per signal pin, fewest over the R0 and MX rows: A 10, B 13, Y 7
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
| dicelo_hd__c2v_1: layout (place, route, draw) | pass | 4.8 | 4.7 |
| dicelo_hd__c2v_1: GDS | pass | 0.3 | 0.3 |
| dicelo_hd__c2v_1: Magic DRC (full) | pass | 3.4 | 3.4 |
| dicelo_hd__c2v_1: KLayout DRC (kit deck) | pass | 4.9 | 4.7 |
| dicelo_hd__c2v_1: extraction and LVS | pass | 0.4 | 0.4 |
| dicelo_hd__c2v_1: extraction with parasitic C | pass | 0.3 | 0.3 |
| dicelo_hd__c2v_1: LEF | pass | 0.4 | 0.3 |
| dicelo_hd__c2v_1: pin access (OpenROAD pin_access beside itself and kit cells) | pass | 9.6 | 9.5 |
| dicelo_hd__c2v_1: function after extraction (tt, ss) | pass | 0.7 | 0.7 |
| dicelo_hd__c2v_1: XOR against the kit's cells | pass | 0.1 | 0.1 |
| dicelo_hd__c2v_1: Monte Carlo hold and overwrite | pass | 110.1 | 110.0 |
| Liberty (tt, ss) from extraction | pass | 34.3 | 67.1 |
| dicelo_hd__c2v_1: Verilog model from Liberty | pass | 0.0 | 0.0 |
| independent bench against Liberty | pass | 35.0 | 69.2 |
| sky130_fd_sc_hd__maj3_1: figures on our benches | pass | 9.1 | 17.0 |
| dicelo_hd__c2v_1: figures beside sky130_fd_sc_hd__maj3_1 | pass | 0.0 | 0.0 |
| block: place and route, sign-off, STA | pass | 63.6 | 67.3 |

The build's whole process tree: 831.4 s CPU.
