# Layout benchmark

Place, route and draw of each cell (dicelo.place.place, dicelo.magwrite.draw and write_mag, timed with time.perf_counter) in a fresh Python process pinned to one core with one thread, by `python -m dicelo.bench` (`make bench`).  The limit is the specification's [bench] layout_s_max; the target width is its [layout] target_sites.  A slower figure, a cell wider than its target and a verdict other than `unsat` are rows of the unmet list.

| cell | sites | target | at one site fewer | lower bound | layout (s) | limit (s) | run |
|---|---|---|---|---|---|---|---|
| dicelo_hd__c2s_1 | 8 | 8 | unsat | 6 | 14.00 | 30.0 | run of 2026-12-17T18:55:34Z, commit 0f02824f9a1c, host vm, AMD EPYC, core 0 |
