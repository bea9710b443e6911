* supply-loss testbench body, shared by failsafe_low and failsafe_high

* load rail, stepped at 60 us toward the middle of its range
.param vstep = {(vbat > 3.45 ? -1 : 1) * step_size}
Vbat vbat 0 pwl(0 {vbat} 60u {vbat} 60.1u {vbat + step_on * vstep})
Rload vbat drain 90

* logic and driver supplies, present from the start, lost from 5 us to 6 us, through 1 ohm
Vvs vs_source 0 pwl(0 {vdd} 5u {vdd} 6u 0)
Rvs vs_source vs 1
Vvh vh_source 0 pwl(0 {vh} 5u {vh} 6u 0)
Rvh vh_source vh 1

* ground returns, split so that the IP's own current is read apart from the load
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN from a kit buffer on VS
Vin in_source 0 {in_before * vdd}
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

* bias current, read in a unit NMOS on NB
Vrep replica 0 1.0
XMrep replica xdut.nb 0 0 sg13_hv_nmos w=2u l=4u

* The run starts from the standby operating point, so the start-up's kick node is at rest as after a
* long standby. Many standby nodes are held only by leakage, so .nodeset gives their levels, and rshunt
* puts 1 Tohm from every node to ground, which returns outside the VSS pin that the figures read.
.param gate_standby = {in_before * vh}
.param drain_standby = {in_before > 0.5 ? 0.3 : vbat}
* HOLD, PB and the driver's failsafe latch are held at their standby levels while the operating
* point is solved (.ic without uic), because the solver lost its way among their leakage-held states.
.nodeset v(xdut.gate)={gate_standby} v(drain)={drain_standby} v(xdut.vcp)={drain_standby} v(xdut.fsen)=0 v(xdut.nb)=0
.ic v(xdut.xdrv.cut)=0 v(xdut.xdrv.cutb)={vh} v(xdut.hold)={drain_standby} v(xdut.pb)={drain_standby}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.tran {2 * step_limit} {tstop} 0 {step_limit}
.save v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(in) v(xdut.vcp) v(xdut.phi) v(xdut.fsen) v(xdut.nb)
+ i(Vrep) i(Vvss) i(Vvs) i(Vvh)
+ v(xdut.xpump.t1) v(xdut.xpump.t2) v(xdut.xpump.d1) v(xdut.xpump.d2) v(xdut.xpump.vhi)
+ v(xdut.xpump.bg) v(xdut.xpump.x) v(xdut.a) v(xdut.ab)
.include build/device_save.inc

.control
set wr_singlescale
set wr_vecnames
run
.include build/device_check.inc
linearize
wrdata failsafe.txt v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(in) v(xdut.vcp) v(xdut.phi) v(xdut.fsen)
+ i(Vrep) i(Vvss) i(Vvs) i(Vvh)
+ v(xdut.xpump.t1) v(xdut.xpump.t2) v(xdut.xpump.d1) v(xdut.xpump.d2) v(xdut.xpump.vhi)
+ v(xdut.xpump.bg) v(xdut.xpump.x) v(xdut.a) v(xdut.ab)
quit
.endc
