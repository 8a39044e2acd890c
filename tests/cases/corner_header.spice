* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1 method=trap
.temp 27
.param vdd=1.8
