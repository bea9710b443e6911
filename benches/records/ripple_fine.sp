* ripple_fine: failsafe_low with a 0.2 ns step limit, for the one-off ripple check
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
.param in_before=0 step_on=0 step_size=0.1 tstop=60u step_limit=0.2n
.include benches/failsafe.inc
.end
