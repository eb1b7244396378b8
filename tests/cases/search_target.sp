* ----------------------------------------------------------------------
* search_target.sp -- fixed phase target for the search test
* ----------------------------------------------------------------------
.param phase_target_rad = -0.0713
.csparam phase_target = {phase_target_rad}
