* Whole converter for hand-run testbenches
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/track_hold.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/current_comparator.sp
.include $ROOT/netlist/slice_pair.sp
.include $ROOT/netlist/rom.sp
.include $ROOT/netlist/output_register.sp
.include $ROOT/netlist/harflash.sp
