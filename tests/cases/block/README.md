Hand-written inputs for tests/test_flow.py, in the formats of the tools' outputs seen on this
machine (OpenROAD detailed router log lines, its DRC report, write_verilog netlists).
They are not tool output.
