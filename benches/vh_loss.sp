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
* The window before the return starts 40 us after VH falls through 50%, where the settle row has every
* corner settled, and lasts 5 us. The run ends 15 us after the VH rise, so the device check's last
* 10 us see where the rise has left every node.
.param in_before=1 vs_low={vdd} vh_low=0 t_loss=5u t_return=50.5u tstop=66.5u step_limit=2n
.include benches/sequence.inc
.end
