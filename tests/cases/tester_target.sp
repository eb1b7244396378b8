* ----------------------------------------------------------------------
* tester_target.sp -- test target with unequal terms
* ----------------------------------------------------------------------
.param follower_lag_rad = 0.02
.param core_lag_rad     = 0.03
.param half_step_rad    = 0.004
.param phase_target_rad = {-(follower_lag_rad + core_lag_rad + half_step_rad)}
.csparam phase_target = {phase_target_rad}
