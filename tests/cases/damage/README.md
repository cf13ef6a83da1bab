# Deliberate test bugs

Every file here is a deliberate test bug: a transform (`*.py`, loaded by
`tests/_layout_fixtures.py:load_damage`) or a unified diff (`*.patch`, applied by
`tests/_layout_fixtures.py:apply_patch`). Tests apply them to COPIES (of the generated .mag, the
schematic, the LEF, a tool's log or report) in tmp folders; no product module reads this folder
and none has a switch for any of these damages. Each file's first lines say so.

The tests apply them to every cell of the library (one parametrised test per case). Where a
damage needs a net, a device or a pin of the cell, the transform's `choose` picks it from the
cell's definition (and its placement): remove_contact.py, cut_inner_node.py, device_prop.py,
swap_ports.py say how in their docstrings.

| file | applied to | used by | must make fail |
|---|---|---|---|
| li_spacing_cut.py | .mag copy | test_damage 1 | Magic DRC (li.3); at exactly li.3 it passes |
| remove_contact.py | .mag copy | test_damage 2 | LVS (an inner net whose terminals lie in two places) |
| cut_inner_node.py | .mag copy | test_damage 3 | LVS (the first inner net one met1/li1 shape splits) |
| device_prop.py | schematic copy | test_damage 4 | LVS just past netgen's W/L tolerance; just inside passes (narrowest NMOS W, widest PMOS W, longest L) |
| swap_ports.py | schematic copy | test_damage 5 | our LVS (netgen alone matches; the first two inputs) |
| swap_pin_labels.py | .mag copy | test_damage 11 | LVS of an asymmetric cell (its first two inputs' pin labels trade places) |
| lef_pin_shift.py | LEF copy | test_damage 6, test_lef | LEF check |
| netlist_empty.py, netlist_removed.py | extracted netlist copy | test_damage 7 | LVS |
| netgen_no_match_line.py | netgen log and report copies | test_damage 7, test_lvs | LVS verdict |
| drc_log_no_end.py, drc_log_unparsed_line.py | Magic DRC log copy | test_damage 7, test_magic_drc | DRC log parser |
| lef_drop_pin.py, lef_size.py | LEF copy | test_damage 7, test_lef | LEF check |
| poly_top_extend.py | .mag copy | test_damage 8 | Magic DRC in the abutment array only (poly.2) |
| mag_foreign_line.py (a blank line, `rect 1 2 3`, `xyz`) | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic (GDS, Magic DRC, KLayout DRC, extraction + LVS, LEF) |
| mag_empty_cell.py (no shapes; header + end; header only; end only) | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic |
| mag_no_magscale.py | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic |
| mag_bad_layer.py | .mag copy | test_magic_drc | Magic's read check |
| mag_drop_layer.py | .mag copy | test_magic_drc | the Magic DRC step, naming the one layer of [layout_required] dropped |
| mag_gds_copy_props.py | .mag copy | test_magic_drc | the GDS step (file check; Magic's "Copying output" line) |
| magic_log_line.py | Magic log copy | test_magic_drc | the read check (a line about our cell) and the GDS step ("Copying output") |
| gds_drop_layer.py | GDS copy | test_klayout_drc | the KLayout gate's layer check, naming the layer dropped |

## What Magic 8.3.629 printed for the .mag garbles

Runs of `load` on garbled copies of the generated cell (and of the kit's inv_1) in a scratch
folder, 2026-12-17, the kit's magicrc, `-dnull -noconsole`; stdout / stderr as run() logs them:

| garble | Magic printed | what Magic then held |
|---|---|---|
| blank line mid-file | stderr `Expected "use" line but saw: ` + the next line, `File <cell> contained format error`; stdout `Creating new cell` | as the top cell: an empty new cell; as a subcell: the shapes read before the line |
| `xyz` mid-file | stderr `Expected "use" line but saw: xyz`, `File <cell> contained format error` | as for the blank line |
| `rect 1 2 3` mid-file | nothing | every other shape (the line is skipped) |
| cut short (no `<< end >>`), header only | stderr `File <cell> contained format error` | as for the blank line |
| `<< end >>` only, empty file | stderr `First line in file must be "magic"; instead saw: ...`, `File <cell> contained format error` | an empty new cell |
| header + `<< end >>` | only the zero-timestamp note | an empty cell |
| unknown layer section | stderr `Unrecognized layer (type) name "foolayer"` | every shape but that section's |
| no `magscale` | stdout `Scaled magic input cell <cell> geometry by factor of 2` | every shape at twice its size |
| clean cell (ours and the kit's) | stderr `Mask-hint property number of values is not divisible by four.  Truncated.` (twice) and, for timestamp 0, `"<cell>" has a zero timestamp; ...` | the whole cell, MASKHINTS_* values as in the file |
