# Sourced by OpenROAD-flow-scripts before pin placement (PRE_IO_PLACEMENT_TCL in config.mk).
# The flow's GDS carries top-level pin shapes on the pin datatype only, with no drawn metal
# under them; the kit's KLayout deck then sees only the router's short stub at each pin.
# A met3 stub at a left/right-edge pin was found below met3's minimum area (m3.6), so the
# pins go on the top and bottom edges, where they are on met2 (IO_PLACER_V), whose minimum
# area is smaller. Requests enter and acknowledges leave on the left side of the pipeline's
# drawing: rin and aout at the bottom, rout and ain at the top.
set_io_pin_constraint -pin_names {rin aout} -region bottom:*
set_io_pin_constraint -pin_names {rout ain} -region top:*
