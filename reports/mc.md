# Monte Carlo hold and overwrite

Made by the build run 2026-12-17T23:57:59Z commit 3fac807 on vm (2 cores usable).

The kit's mismatch sections (`*_mm`), 230 samples per corner (zero failures in 230 show a yield of 99 % at 90 % confidence; spec [mc]), seed 1, each sample a copy of the cell's extraction with parasitic C with its own sources, one ngspice session per corner. Hold: Y within 10 % of VDD of its rail over each 1.25 ns hold phase (margin: how far inside). Overwrite: from the input edge's midpoint to Y inside the new rail's swing, against the corner's overwrite_ns_max.

| cell | corner | samples | fail hold 0 | fail overwrite to 1 | fail hold 1 | fail overwrite to 0 | worst hold margin (V) | slowest overwrite (ns) | limit (ns) | yield | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dicelo_hd__c2bp_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0.110 | 0.277 | 1 | 100.00 % | 75.3 |
| dicelo_hd__c2bp_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0.090 | 0.399 | 1.2 | 100.00 % | 92.1 |
| dicelo_hd__c2r_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0.152 | 0.330 | 1 | 100.00 % | 148.1 |
| dicelo_hd__c2r_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0.131 | 0.503 | 1.2 | 100.00 % | 193.4 |
| dicelo_hd__c2s_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0.152 | 0.312 | 1 | 100.00 % | 121.2 |
| dicelo_hd__c2s_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0.128 | 0.476 | 1.2 | 100.00 % | 136.1 |
| dicelo_hd__c2v_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0.137 | 0.250 | 1 | 100.00 % | 110.0 |
| dicelo_hd__c2v_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0.114 | 0.349 | 1.2 | 100.00 % | 230.2 |
| dicelo_hd__c2w_1 | tt (tt_mm) | 230 | 0 | 0 | 0 | 0 | 0.159 | 0.643 | 1 | 100.00 % | 57.6 |
| dicelo_hd__c2w_1 | ss (ss_mm) | 230 | 0 | 0 | 0 | 0 | 0.136 | 0.801 | 1.2 | 100.00 % | 86.2 |
| dicelo_hd__c2w_1 | sf (sf_mm) | 230 | 0 | 0 | 0 | 4 | 0.158 | 1.074 | 1 | 98.26 % | 72.9 |
| dicelo_hd__c2w_1 | fs (fs_mm) | 230 | 0 | 0 | 0 | 0 | 0.158 | 0.553 | 1 | 100.00 % | 61.7 |

Failing samples (4):

- dicelo_hd__c2w_1 at sf: sample 128: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 177: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 192: overwrite to 0
- dicelo_hd__c2w_1 at sf: sample 222: overwrite to 0
