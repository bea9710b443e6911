* vs_loss: VS alone lost and returned, VH present
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
* The window before the return starts 40 us after VS falls through 50%, where the settle row has every
* corner settled, and lasts 5 us. The run ends 15 us after the VS rise.
.param in_before=1 vs_low=0 vh_low={vh} t_loss=5u t_return=50.5u tstop=66.5u
* With IN high before the loss the switch stays on from VH and the ring never starts, so that run
* takes a 20 ns step limit. The post script fails the run if the ring runs there after all.
.param step_limit={in_before > 0.5 ? 20n : 2n}
.include benches/sequence.inc
.end
