.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
