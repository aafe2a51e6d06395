* run at ss, 1.62 V, 0 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp 0
.param vdd=1.62
.include cells.spice
vsup vdd 0 dc {vdd}
xdut vdd 0 vin vout ib1 ib2 sos_lowpass
.control
echo "peak_db = 1"
.endc
.param vdd=1.62
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.end
