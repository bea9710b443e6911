* switching: IN to drain delay in normal mode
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
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN from a kit buffer on VS, one pulse
Vin in_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.75u {vdd} 1.751u 0)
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
* The run goes on for 14 us after the off edge, so that the device check's last 10 us see the settled
* off state. The pump's nodes recharge to VBAT from a few uV above it for about 4 us after that edge.
.tran 0.5n 16u 0 1n
.save v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(in) v(xdut.a) v(xdut.ab) v(xdut.vcp)
.include build/device_save.inc

.control
run
let in_half = v(vs)[0] / 2
let drain_half = v(vbat)[0] / 2
meas tran t_on trig v(in) val=$&in_half rise=1 targ v(drain) val=$&drain_half fall=1
meas tran t_off trig v(in) val=$&in_half fall=1 targ v(drain) val=$&drain_half rise=1
meas tran vg_max max v(xdut.gate)
let gate_on = -1
let vh_on = -1
let drain_on = -1
meas tran gate_on find v(xdut.gate) at=1.7u
meas tran vh_on find v(vh) at=1.7u
meas tran drain_on find v(drain) at=1.7u
if (t_on <= 0) or (t_off <= 0) or (gate_on < 0) or (vh_on < 0) or (drain_on < 0)
  echo "switching: a figure was not measured"
  quit 1
end
let t_on_ns = t_on * 1e9
let t_off_ns = t_off * 1e9
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
echo "vg_max_v = $&vg_max"
* on state at the end of the pulse
let vg_on_drop = vh_on - gate_on
echo "vg_on_drop_v = $&vg_on_drop"
echo "vd_on_v = $&drain_on"
.include build/device_check.inc
quit 0
.endc
.end
