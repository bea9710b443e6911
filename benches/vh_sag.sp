* vh_sag: VH sags to 1.65 V and hangs there, VS present, then returns
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice
* 1.65 V lies 0.15 V under the lowest VH detect level that the detect rows allow. Times as in vh_loss.
.param in_before=0 vs_low={vdd} vh_low=1.65 t_loss=5u t_return=50.5u tstop=66.5u
* With IN high the gate follows the sagged VH and the ring never starts, so that run takes a 10 ns
* step limit, as in vs_loss. At 20 ns the drain's first dip at the VH return moved the window
* figures by 1.6 mV.
.param step_limit={in_before > 0.5 ? 10n : 2n}
.include benches/sequence.inc
.end
