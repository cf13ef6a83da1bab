# Monte Carlo hold and overwrite

Made by the build run 2026-12-18T11:49:12Z commit 568b526 on vm (2 cores usable).

The kit's mismatch sections (`*_mm`), 230 samples per corner (zero failures in 230 show a yield of 99 % at 90 % confidence; spec [mc]), each sample a copy of the cell's extraction with parasitic C with its own sources; a corner's samples in sessions of at most 115 (one ngspice session, one thread, each), session k with setseed 1 * 1000 + k, sample indices over the whole corner; solver klu, maximum time step 20 ps. Hold: Y within 10 % of VDD of its rail over each 1.25 ns hold phase (margin: how far inside). Overwrite: from the input edge's midpoint to Y inside the new rail's swing, against the corner's overwrite_ns_max. Static hold: at every state in which next_state holds Y whichever its value, Y = 0 and Y = 1, a DC operating point of each sample in the same session (Y started at the state's rail by .nodeset, then released) must end with Y within 10 % of VDD of that rail (margin: how far inside; the failing samples name the state).

| cell | corner | samples | fail hold 0 | fail overwrite to 1 | fail hold 1 | fail overwrite to 0 | fail static hold | worst hold margin (V) | worst static margin (V) | slowest overwrite (ns) | limit (ns) | yield | sessions | wall, sum of sessions (s) | longest session (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dicelo_hd__c2bp_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.162 | 0.180 | 0.264 | 1 | 100.00 % | 2 | 23.2 | 12.2 |
| dicelo_hd__c2bp_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.141 | 0.160 | 0.379 | 1.2 | 100.00 % | 2 | 22.7 | 12.1 |
| dicelo_hd__c2r_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.155 | 0.180 | 0.350 | 1 | 100.00 % | 2 | 65.4 | 33.8 |
| dicelo_hd__c2r_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.127 | 0.160 | 0.534 | 1.2 | 100.00 % | 2 | 63.9 | 34.9 |
| dicelo_hd__c2s_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.157 | 0.180 | 0.303 | 1 | 100.00 % | 2 | 41.4 | 21.5 |
| dicelo_hd__c2s_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.135 | 0.160 | 0.460 | 1.2 | 100.00 % | 2 | 40.2 | 20.2 |
| dicelo_hd__c2v_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.146 | 0.180 | 0.244 | 1 | 100.00 % | 2 | 41.9 | 23.4 |
| dicelo_hd__c2v_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.122 | 0.160 | 0.340 | 1.2 | 100.00 % | 2 | 67.8 | 35.4 |
| dicelo_hd__c2w_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.161 | 0.180 | 0.669 | 1 | 100.00 % | 2 | 22.2 | 11.6 |
| dicelo_hd__c2w_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.139 | 0.160 | 0.824 | 1.2 | 100.00 % | 2 | 23.5 | 12.0 |
| dicelo_hd__c2w_1 | sf (sf_mm) | 230 | 0 | 0 | 0 | 4 | 0 | 0.161 | 0.180 | 1.183 | 1 | 98.26 % | 2 | 31.4 | 16.2 |
| dicelo_hd__c2w_1 | fs (fs_mm) | 230 | 0 | 0 | 0 | 0 | 0 | 0.161 | 0.180 | 0.563 | 1 | 100.00 % | 2 | 29.0 | 14.9 |

Failing samples (4):

- dicelo_hd__c2w_1 at sf: sample 19: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 48: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 57: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 108: overwrite to 0

Below target (1):

- dicelo_hd__c2w_1: Monte Carlo at sf (sf_mm): 4 of 230 samples fail (overwrite to 0 4); yield 98.26 % against the target 99 % at 90 % confidence

Sessions: 24, wall 472.6 s summed over them (longest 35.4 s); each session is one thread.
