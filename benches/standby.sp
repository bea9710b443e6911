* standby: static current with VS present, IN low then IN high
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice

* supplies through their source impedance
Vbat vbat 0 {vbat}
Rload vbat drain 90
Vvs vs_source 0 {vdd}
Rvs vs_source vs 1
Vvh vh_source 0 {vh}
Rvh vh_source vh 1

* ground returns: the switch channel returns through PGND, all else through VSS
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN from a kit buffer on VS: low, then high from 15 us
Vin in_source 0 pwl(0 0 15u 0 15.01u {vdd})
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
* Many nodes are held only by leakage, so the operating point starts from the IN-low standby state and
* rshunt puts 1 Tohm from every node to ground. That adds about 1 pA per volt and node, which returns to
* ground outside the VSS pin that the current figures read.
* HOLD, PB and the driver's failsafe latch are held at their standby levels while the operating
* point is solved (.ic without uic), because the solver lost its way among their leakage-held states.
.nodeset v(xdut.gate)=0 v(drain)={vbat} v(xdut.vcp)={vbat} v(xdut.fsen)=0 v(xdut.nb)=0
.ic v(xdut.xdrv.cut)=0 v(xdut.xdrv.cutb)={vh} v(xdut.hold)={vbat} v(xdut.pb)={vbat}
.tran 10n 30u 0 20n
.save i(Vvss) i(Vpgnd) i(Vvs) i(Vvh) v(drain) v(xdut.gate)
.include build/device_save.inc

.control
run
* IN low: every supply, so the channel's off-state leakage counts
meas tran vss_low avg i(Vvss) from=10u to=15u
meas tran pgnd_low avg i(Vpgnd) from=10u to=15u
* IN high: all but the switch channel, which carries the load. The channel shares PGND with the gate
* leakage, so the VS and VH pin currents are added to the VSS return, counting some current twice.
meas tran vss_high avg i(Vvss) from=25u to=30u
meas tran vs_high avg i(Vvs) from=25u to=30u
meas tran vh_high avg i(Vvh) from=25u to=30u
let low_na = (vss_low + pgnd_low) * 1e9
let high_na = (vss_high - vs_high - vh_high) * 1e9
let i_static_na = max(low_na, high_na)
echo "i_low_na = $&low_na"
echo "i_high_na = $&high_na"
echo "i_static_na = $&i_static_na"
.include build/device_check.inc
quit 0
.endc
.end
