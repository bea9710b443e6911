* sequence2: VS and VH each lost, or sagged, and returned at times of their own, from standby
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice

* Defaults: both lost at 5 us in 1 us, VH back at 45 us, VS back at 65 us. A share above 0 is a sag to
* that part of the supply, and 1 leaves it alone.
.param in_before=0 step_limit=2n
.param vs_off=5u vs_edge=1u vs_share=0 vs_on=65u
.param vh_off=5u vh_edge=1u vh_share=0 vh_on=45u
.param vs_low = {vs_share * vdd}
.param vh_low = {vh_share * vh}
.param t_first = {min(vs_off, vh_off)}
.param t_back = {max(vs_on, vh_on)}
.param tstop = {t_back + max(vs_edge, vh_edge) + 15u}

* the times as node voltages, so that the control block can read them
Vpar_first par_first 0 {t_first * 1e6}
Vpar_back par_back 0 {(t_back + max(vs_edge, vh_edge)) * 1e6}
Vpar_in par_in 0 {in_before}

* load and supplies through 1 ohm
Vbat vbat 0 {vbat}
Rload vbat drain 90
Vvs vs_source 0 pwl(0 {vdd} {vs_off} {vdd} {vs_off + vs_edge} {vs_low} {vs_on} {vs_low} {vs_on + vs_edge} {vdd})
Rvs vs_source vs 1
Vvh vh_source 0 pwl(0 {vh} {vh_off} {vh} {vh_off + vh_edge} {vh_low} {vh_on} {vh_low} {vh_on + vh_edge} {vh})
Rvh vh_source vh 1
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN from a kit buffer on VS
Vin in_source 0 {in_before * vdd}
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

.param gate_standby = {in_before * vh}
.param drain_standby = {in_before > 0.5 ? 0.3 : vbat}
* HOLD, PB and the driver's failsafe latch are held at their standby levels while the operating
* point is solved (.ic without uic), because the solver lost its way among their leakage-held states.
.nodeset v(xdut.gate)={gate_standby} v(drain)={drain_standby} v(xdut.vcp)={drain_standby} v(xdut.fsen)=0 v(xdut.nb)=0
.ic v(xdut.xdrv.cut)=0 v(xdut.xdrv.cutb)={vh} v(xdut.hold)={drain_standby} v(xdut.pb)={drain_standby}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.tran {2 * step_limit} {tstop} 0 {step_limit}
.save v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(xdut.fsen) i(Vvh) v(par_first) v(par_back) v(par_in)
.include build/device_save.inc

.control
run
.include build/device_check.inc
let t_first = v(par_first)[0] * 1e-6
let back_end = v(par_back)[0] * 1e-6
let t_end = time[length(time) - 1]
let on_level = (v(vbat)[0] + 1.9) / 2
let off_level = 0.9 * v(vbat)[0]
let held_from = t_first + 40e-6
let vd_held_max = -1
let vd_last_min = -1
let vd_last_max = -1
let ivh_held = 1
let fsen_end = -1
meas tran vd_held_max max v(drain) from=$&held_from to=$&back_end
meas tran ivh_held avg i(Vvh) from=$&held_from to=$&back_end
meas tran vd_last_min min v(drain) from=$&back_end to=$&t_end
meas tran vd_last_max max v(drain) from=$&back_end to=$&t_end
let t_last = t_end - 10e-9
meas tran fsen_end find v(xdut.fsen) at=$&t_last
if (vd_held_max < 0) or (vd_last_min < 0) or (vd_last_max < 0) or (fsen_end < -1) or (ivh_held > 0.5)
  echo "sequence2: a figure was not measured"
  quit 1
end
* The switch must follow IN once both are back: the drain above 90% of VBAT with IN low, below 0.4 V
* with IN high. The last crossing of that level counts from the end of the later return's edge.
let drain_end = v(drain)[length(time) - 1]
let follow_level = off_level
if v(par_in)[0] > 0.5
  let follow_level = 0.4
end
let t_cross = -1
meas tran t_cross when v(drain)=$&follow_level cross=last
let follow_us = (t_cross - back_end) * 1e6
if t_cross < 0
  let follow_us = 0
end
echo "follow_us = $&follow_us"
* first turn-on after the first loss; with IN high the switch is on from the start
let t_on = -1
meas tran t_on when v(drain)=$&on_level fall=1
let t_on_us = -1
if t_on > 0
  let t_on_us = (t_on - t_first) * 1e6
end
echo "t_on_us = $&t_on_us"
let ivh_held_ua = -ivh_held * 1e6
echo "vd_held_max_v = $&vd_held_max"
echo "i_vh_held_ua = $&ivh_held_ua"
echo "vd_end_v = $&drain_end"
echo "fsen_end_v = $&fsen_end"
quit 0
.endc
.end
