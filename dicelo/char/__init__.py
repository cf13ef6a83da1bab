"""Characterisation and the views it writes: the benches and their independent check
(charlib.py; the independent bench's stimulus and measurement from the judged Liberty's header and
axes, libframe.py), the Liberty writer and reader (liberty.py), the build's Liberty step that joins
the two (liberty_step.py, `python -m dicelo.char.liberty_step`), the Verilog model
(verilog_model.py), Monte Carlo hold and overwrite (mc.py), the figures beside the kit's maj3
(compare_ref.py) and the simulation-accuracy comparison (simacc.py).  The ngspice runner they
use is the top-level dicelo.ngspice (the function gate of dicelo.signoff runs it too), and the
cell's logic they read (next_state's function, settling, stable states, arcs by edge) is the
top-level dicelo.logic.

May import: signoff, layout
"""
