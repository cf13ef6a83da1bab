# Stress block

Made by `python -m dicelo.block.stress` (2026-12-18T14:42:16Z commit 60bb2bb (4 cores usable)). 30 stages: [block] cells repeated 6 times, kit sky130_fd_sc_hd__inv_1 on each acknowledge, block/stress/config.mk (CORE_UTILIZATION from the file, the platform's defaults otherwise); the twin has each C-element replaced by sky130_fd_sc_hd__maj3_1 with X fed back to C (block/stress/config_maj3.mk).

| figure | dicelo_stress | dicelo_stress_maj3 |
|---|---|---|
| design area (um2) | 437 | 459 |
| routed wirelength (um) | 403 | 368 |
| route violations | 0 | 0 |
| antenna violations | 0 | 0 |
| detailed route, wall (s) | 4.7 | 1.6 |
| detailed route, CPU (s) | 10.5 | 2.7 |
| whole flow, wall (s) | 39.5 | 34.6 |

## Sign-off of the stress block (DRC and LVS as the block's)

- cells: pass
- magic_drc: pass
- klayout_drc: miss, exactly the listed miss of the unmet list (dicelo.listed): KLayout DRC of dicelo_stress: KLayout DRC: 4 violations (limit 0): hvtp.1: 2, hvtp.2: 2
- lvs: pass

## Misses

- sign-off klayout_drc (the listed miss of the unmet list, dicelo.listed): KLayout DRC of dicelo_stress: KLayout DRC: 4 violations (limit 0): hvtp.1: 2, hvtp.2: 2

Cost of this run (both flows and the sign-off): 81 s wall, 96 s CPU (the process tree's user + system).
