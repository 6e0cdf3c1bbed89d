.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include ${combined}/continuous/parameters_fet_${process}.spice
.include ${combined}/continuous/parameters_res_nom.spice
.include ${combined}/continuous/parameters_cap_nom.spice
.include ${combined}/continuous/models_global.spice
.include ${combined}/continuous/models_fet.spice
.include ${combined}/continuous/models_bjt.spice
.include ${combined}/continuous/models_diodes.spice
.include ${combined}/continuous/models_resistors.spice
.include ${combined}/continuous/models_capacitors.spice
.include ${combined}/corners/${process}.spice
.include ${combined}/corners/${process}/specialized_cells.spice
.include ${combined}/rescap/res_typical__cap_typical.spice
.include ${combined}/rescap/res_typical__cap_typical__lin.spice
