* vh_loss: VH alone lost and returned, VS present, IN high
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
* The window before the return, 34 us to 44 us, starts about 5 us after the released failsafe_low has
* settled at slow_cold. The run ends 15 us after the VH rise, so the device check's last 10 us see
* where the rise has left every node.
.param in_before=1 vs_lost=0 vh_lost=1 t_loss=5u t_return=44u tstop=60u step_limit=2n
.include benches/sequence.inc
.end
