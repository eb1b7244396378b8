* ----------------------------------------------------------------------
* tester_target.sp -- phase target of the tester's trim flag
* ----------------------------------------------------------------------
* Characterised on the typical part. The bp follower lags by its GBW
* ratio. The lead MIMs of the top level cancel most of the X loop's lag,
* and the core's remainder is small. Half a code step is added so that
* the one-sided search lands centred. benches/trim.py
* reads the plain numbers of this file, and the decks include it.

.param follower_lag_rad = 0.0478
.param core_lag_rad     = 0.0007
.param half_step_rad    = 0.0072
.param phase_target_rad = {-(follower_lag_rad + core_lag_rad + half_step_rad)}

* the target as a vector for .control blocks
.csparam phase_target = {phase_target_rad}
