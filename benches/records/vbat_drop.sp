* vbat_drop: supply loss with IN low, then VBAT drops by 0.4 V at 60 us
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
* run at fast_hot, where VBAT = 3.6 V and the step is downward
.param in_before=0 step_on=1 step_size=0.4 tstop=75u step_limit=1n
.include benches/failsafe.inc
.end
