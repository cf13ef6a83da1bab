# Layout benchmark

Place, route and draw of each cell (dicelo.place.place, dicelo.magwrite.draw and write_mag, timed with time.perf_counter) in a fresh Python process pinned to one core with one thread, by `python -m dicelo.bench` (`make bench`).  The limit is the specification's [bench] layout_s_max; the target width is its [layout] target_sites.  A slower figure, a cell wider than its target and a verdict other than `unsat` are rows of the unmet list.

| cell | sites | target | at one site fewer | lower bound | layout (s) | limit (s) | run |
|---|---|---|---|---|---|---|---|
| dicelo_hd__c2bp_1 | 7 | 8 | unsat | 5 | 6.56 | 30.0 | run of 2026-12-17T22:30:44Z, commit 8beb712e07f1+dirty, host vm, Intel(R) Xeon(R) Processor @ 2.00GHz, core 6 |
| dicelo_hd__c2r_1 | 10 | 8 | unsat | 7 | 159.48 | 30.0 | run of 2026-12-17T22:33:24Z, commit 8beb712e07f1+dirty, host vm, Intel(R) Xeon(R) Processor @ 2.00GHz, core 6 |
| dicelo_hd__c2s_1 | 8 | 8 | unsat | 6 | 26.08 | 30.0 | run of 2026-12-17T22:33:51Z, commit 8beb712e07f1+dirty, host vm, Intel(R) Xeon(R) Processor @ 2.00GHz, core 6 |
| dicelo_hd__c2v_1 | 8 | 8 | unsat | 6 | 95.82 | 30.0 | run of 2026-12-17T22:35:28Z, commit 8beb712e07f1+dirty, host vm, Intel(R) Xeon(R) Processor @ 2.00GHz, core 6 |
| dicelo_hd__c2w_1 | 8 | 8 | unsat: 7 sites are below the counting bound | 8 | 4.60 | 30.0 | run of 2026-12-17T22:35:34Z, commit 8beb712e07f1+dirty, host vm, Intel(R) Xeon(R) Processor @ 2.00GHz, core 6 |
