* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=3 method=trap
.temp 27
.param vdd=1.8
