* failsafe_high: supply loss with IN high before
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
.param in_before=1 step_on=0 step_size=0.1 tstop=60u step_limit=2n
.include benches/failsafe.inc
.end
