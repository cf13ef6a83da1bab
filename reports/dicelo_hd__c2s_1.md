# dicelo_hd__c2s_1

Made by the build run 2026-12-17T15:55:38Z commit 4df644e on vm (2 cores usable).

Layout: 5.52 x 2.72 um (12 sites), 10 gate slots, in-cell routing 45 li1 and 24 met1 grid edges, 14 mcon; 6 placements tried.

## Beside sky130_fd_sc_hd__maj3_1 (output X fed back to input C)

Same benches: input slew 0.050 ns (20-80 %), load 5.0 fF; ours from dicelo_hd__c2s_1.spice (Magic extraction with parasitic C), the kit cell extracted from its own layout.

| figure | corner | dicelo_hd__c2s_1 | sky130_fd_sc_hd__maj3_1 |
|---|---|---|---|
| area (um2) | - | 15.014 | 10.010 |
| rise delay (ns), worst arc | tt | 0.2034 | 0.1982 |
| fall delay (ns), worst arc | tt | 0.2822 | 0.3809 |
| energy, output rise (fJ), worst arc | tt | 30.9995 | 31.9445 |
| energy, output fall (fJ), worst arc | tt | 28.6865 | 25.0215 |
| leakage, mean of states (nW) | tt | 0.1481 | 0.0063 |
| rise delay (ns), worst arc | ss | 0.3082 | 0.3186 |
| fall delay (ns), worst arc | ss | 0.4229 | 0.6475 |
| energy, output rise (fJ), worst arc | ss | 24.8705 | 25.3874 |
| energy, output fall (fJ), worst arc | ss | 23.1922 | 19.6693 |
| leakage, mean of states (nW) | ss | 1.1719 | 0.0103 |

## Liberty against the independent bench

- tt: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: B->Y fall_power[0][2] at 0.46 of it; bench 15.8 s
- ss: 121 entries compared (108 table entries: delay, transition and internal power of each arc at every slew and load; the rest capacitances and leakage), every one within its limit; closest to its limit: B->Y fall_power[0][2] at 0.35 of it; bench 18.6 s

## Sign-off

- Magic DRC, full style (between taps; abutment array): pass
- kit KLayout deck (feol, beol, offgrid): pass
- Magic extraction + netgen LVS, port order held: pass
- ngspice on the extraction against the Verilog model: pass
- XOR of diff, poly, li1, met1 against every kit cell: pass
  - kit cells compared: 446; equal: 0

## Routed block

- flow (OpenROAD, sky130hd): 48.0 s; route DRC 0, antenna violations 0
- Magic DRC (full) on the merged GDS: 0 errors
- kit KLayout deck: 0 items over 236 rules
- Magic extraction + netgen LVS against the routed netlist: match
- OpenSTA: arcs disabled (every one named by the SDC): c_1 B Y, c_2 B Y
- OpenSTA: internal state pins read from our Liberty: tt IQ; ss IQ
- OpenSTA tt: setup slack 8.024 ns, hold slack 1.246 ns
- OpenSTA ss: setup slack 7.524 ns, hold slack 1.365 ns
- sign-off wall: 10.1 s (magic_drc 1.6 s, klayout_drc 5.7 s, lvs 1.3 s, sta 1.6 s)

## Steps and wall time

| step | result | wall (s) |
|---|---|---|
| dicelo_hd__c2s_1: layout (place, route, draw) | pass | 379.6 |
| dicelo_hd__c2s_1: GDS | pass | 0.6 |
| dicelo_hd__c2s_1: Magic DRC (full) | pass | 3.0 |
| dicelo_hd__c2s_1: KLayout DRC (kit deck) | pass | 12.8 |
| dicelo_hd__c2s_1: extraction and LVS | pass | 0.6 |
| dicelo_hd__c2s_1: extraction with parasitic C | pass | 0.5 |
| dicelo_hd__c2s_1: LEF | pass | 0.5 |
| dicelo_hd__c2s_1: function after extraction (tt, ss) | pass | 17.4 |
| dicelo_hd__c2s_1: XOR against the kit's cells | pass | 0.3 |
| Liberty (tt, ss) from extraction | pass | 29.6 |
| dicelo_hd__c2s_1: Verilog model from Liberty | pass | 0.0 |
| independent bench against Liberty | pass | 34.3 |
| sky130_fd_sc_hd__maj3_1: figures on our benches | pass | 55.1 |
| dicelo_hd__c2s_1: figures beside sky130_fd_sc_hd__maj3_1 | pass | 0.0 |
| block: place and route, sign-off, STA | pass | 58.2 |
