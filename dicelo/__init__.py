"""Dicelo: generated Muller C-element standard cells for sky130A.

One package per stage, each stating in its own docstring what it owns and which packages it may
import: layout (the generator), signoff (one cell's layout against the kit's tools), char
(characterisation and the views it writes), block (the routed block). The top-level modules are
of two kinds: the base ones, which every package may import and which import no package (nor a
module above), and the ones above every package, which may import every package and which no
package imports. The cell's logic (its next_state read as a function: settling, stable states,
arcs by edge) is the base module logic, which characterisation, the Liberty writer, the Verilog
model and the function gate all read. tests/test_imports.py reads the two lines below and each
package's `May import` line, and fails on an import against them or on any import circle.

Base: spec, paths, tools, ngspice, kit, logic, listed
Above: build, report, unmet, cost
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
