Made-up inputs for tests/block/test_flow.py, in the formats of the tools' outputs seen on this
machine (the OpenROAD detailed router's DRC report, write_verilog netlists; the router's log
lines are strings in tests/block/test_flow.py).
They are not tool output.

- `route_drc_one.rpt`: one violation in the form of the detailed router's DRC report (a planted
  route report: the route check must fail it against [block] route_drc_max = 0).
- `route_drc_garbled.rpt`: the same report garbled (its 'violation type' keyword misspelt, its
  bbox line cut off): the route check must fail it as unparsed, never count it as zero.
