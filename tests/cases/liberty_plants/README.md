# Deliberate test bugs: planted Liberty copies

Every `*.py` here except `_tables.py` (a helper that finds a table in a parsed cell) is a
deliberate test bug: a transform that `tests/char/test_charlib.py` loads (`load_plant`) and applies
to a COPY of the committed Liberty (`lib/*.lib`; the parsed cell from
`dicelo.char.liberty.parse_liberty`, or the text), or to a copy of the independent bench's result.
The copy is then judged by `dicelo.char.charlib.compare_independent` / `compare_liberty_file`
against the independent bench run on the build's extraction, and each must fail; the unplanted
copy must pass. No product module reads this folder and none has a switch for these faults.

| file | applied to | plants |
|---|---|---|
| entry_doubled.py | parsed cell | one entry other than the middle doubled, each table kind and arc |
| table_transposed.py | parsed cell | one table's values transposed |
| arcs_swapped.py | parsed cell | the A and B arcs exchanged, every group and table |
| cell_rise_swapped.py | parsed cell | cell_rise (or one other named table) alone exchanged between A and B |
| rise_as_fall.py | parsed cell | a rise table given as the fall table (cell_rise in cell_fall, ...) |
| missing_row.py | parsed cell | a table with its last row dropped |
| missing_row_text.py | Liberty text | a values group with its last row dropped (does not parse) |
| axis_changed.py | parsed cell | a table whose index_2 is not the spec's axis |
| table_removed.py | parsed cell | a table removed |
| no_cell.py | Liberty text | the cell renamed: the library lacks it |
| bench_entry_missing.py | independent result | one bench table entry removed or None |
| rising_only_arc_moved.py | Liberty text | issue 7's plant 1: c2bp's rising-only arc given to A, both edges to B |
| clear_sense_flipped.py | Liberty text | issue 7's plant 2: c2r's clear arc (RESET_B) made negative_unate |
| least_firing_state.py | parsed cell | issue 26: an arc that fires from several states given the least over them, entry by entry, in its delay, transition and internal_power tables |
