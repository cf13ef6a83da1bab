# Sourced by OpenROAD-flow-scripts before pin placement (PRE_IO_PLACEMENT_TCL in config.mk).
# Signal pins go on the top and bottom edges, where the flow places them on met2
# (IO_PLACER_V). Requests enter and acknowledges leave on the left side of the pipeline's
# drawing: rin, aout and reset_b at the bottom, rout and ain at the top. (block/README.md,
# Pins, gives the run made with the flow's default placement instead.)
set_io_pin_constraint -pin_names {rin aout reset_b} -region bottom:*
set_io_pin_constraint -pin_names {rout ain} -region top:*
