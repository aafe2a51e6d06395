* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
vsup vdd 0 dc {vdd}
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
.control
echo "peak_db = 1"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.end
