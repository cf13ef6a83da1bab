# dicelo_hd beside sky130_fd_sc_hd__maj3_1

Made by the build run 2026-12-18T11:49:12Z commit 568b526 on vm (2 cores usable).

Each cell and sky130_fd_sc_hd__maj3_1 (output X fed back to input C) on the same benches: input slew and load at the middle of the Liberty axes, from Magic extractions with parasitic C. Worst edge: the greater of the worst rise and worst fall over the cell's arcs that exist, each arc's figure the greatest over the states it fires from. Per-cell reports: reports/<cell>.md.

| cell | sites | area (um2) | worst delay tt (ns) | worst delay ss (ns) | worst energy tt (fJ) | worst energy ss (fJ) | leakage tt (nW, mean) | leakage ss (nW, mean) |
|---|---|---|---|---|---|---|---|---|
| dicelo_hd__c2bp_1 | 7 | 8.758 | 0.1573 | 0.2323 | 26.7655 | 21.4438 | 0.1412 | 1.1247 |
| dicelo_hd__c2r_1 | 10 | 12.512 | 0.2631 | 0.3851 | 30.5833 | 24.2437 | 0.1696 | 1.3079 |
| dicelo_hd__c2s_1 | 8 | 10.010 | 0.2291 | 0.3406 | 27.0246 | 21.6683 | 0.1481 | 1.1690 |
| dicelo_hd__c2v_1 | 8 | 10.010 | 0.1437 | 0.2062 | 27.1753 | 21.8472 | 0.1940 | 1.5676 |
| dicelo_hd__c2w_1 | 8 | 10.010 | 0.4520 | 0.5473 | 45.0683 | 36.1390 | 0.1413 | 1.1040 |
| sky130_fd_sc_hd__maj3_1 | 8 | 10.010 | 0.3809 | 0.6475 | 31.9442 | 25.3876 | 0.0063 | 0.0103 |
