# Deliberate test bugs

Every file here is a deliberate test bug: a transform (`*.py`, loaded by
`tests/_layout_fixtures.py:load_damage`) or a unified diff (`*.patch`, applied by
`tests/_layout_fixtures.py:apply_patch`). Tests apply them to COPIES (of the generated .mag, the
schematic, the LEF, a tool's log or report) in tmp folders; no product module reads this folder
and none has a switch for any of these damages. Each file's first lines say so.

| file | applied to | used by | must make fail |
|---|---|---|---|
| li_spacing_cut.py | .mag copy | test_damage 1 | Magic DRC (li.3); at exactly li.3 it passes |
| remove_contact.py | .mag copy | test_damage 2 | LVS |
| cut_inner_node.py | .mag copy | test_damage 3 | LVS |
| device_prop.py | schematic copy | test_damage 4 | LVS just past netgen's W/L tolerance; just inside passes |
| swap_ports_ab.patch | schematic copy | test_damage 5 | our LVS (netgen alone matches) |
| lef_pin_shift.py | LEF copy | test_damage 6, test_lef | LEF check |
| netlist_empty.py, netlist_removed.py | extracted netlist copy | test_damage 7 | LVS |
| netgen_no_match_line.py | netgen log and report copies | test_damage 7, test_lvs | LVS verdict |
| drc_log_no_end.py, drc_log_unparsed_line.py | Magic DRC log copy | test_damage 7, test_magic_drc | DRC log parser |
| lef_drop_pin.py, lef_size.py | LEF copy | test_damage 7, test_lef | LEF check |
| poly_top_extend.py | .mag copy | test_damage 8 | Magic DRC in the abutment array only (poly.2) |
| mag_blank_line.py | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic (GDS, Magic DRC, KLayout DRC, extraction + LVS, LEF) |
| mag_foreign_line.py (`rect 1 2 3`, `xyz`) | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic |
| mag_empty_cell.py (no shapes; header + end; header only; end only) | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic |
| mag_no_magscale.py | .mag copy | test_damage 9, test_magic_drc | every step that runs Magic |
| mag_bad_layer.py | .mag copy | test_magic_drc | Magic's read check |
| mag_drop_layer.py | .mag copy | test_magic_drc | the Magic DRC step, naming the one layer of [layout_required] dropped |
| mag_gds_copy_props.py | .mag copy | test_magic_drc | the GDS step (file check; Magic's "Copying output" line) |
| magic_log_line.py | Magic log copy | test_magic_drc | the read check (a line about our cell) and the GDS step ("Copying output") |
| gds_drop_layer.py | GDS copy | test_klayout_drc | the KLayout gate's layer check, naming the layer dropped |
