* failsafe_low: supply loss with IN low before
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
.param in_before=0 step_on=1 step_size=0.1 tstop=75u step_limit=2n
.include benches/failsafe.inc
.end
