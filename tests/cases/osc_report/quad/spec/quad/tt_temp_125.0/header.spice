* tt temp=125.0
.param MC_MM_SWITCH=0
.temp 125.0
