* one supply lost or sagged and returned, shared by vs_loss, vh_loss and vh_sag

* load rail
Vbat vbat 0 {vbat}
Rload vbat drain 90

* logic and driver supplies through 1 ohm; each falls at t_loss to the deck's vs_low or vh_low and
* comes back at t_return, each edge in 1 us
Vvs vs_source 0 pwl(0 {vdd} {t_loss} {vdd} {t_loss + 1u} {vs_low} {t_return} {vs_low} {t_return + 1u} {vdd})
Rvs vs_source vs 1
Vvh vh_source 0 pwl(0 {vh} {t_loss} {vh} {t_loss + 1u} {vh_low} {t_return} {vh_low} {t_return + 1u} {vh})
Rvh vh_source vh 1

* ground returns, split so that the IP's own current is read apart from the load
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN from a kit buffer on VS
Vin in_source 0 {in_before * vdd}
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

* Standby operating point, as in the failsafe benches. The driver's failsafe latch is the one inner
* node set, because the operating point does not find its cleared state from the top-level nets alone.
.param gate_standby = {in_before * vh}
.param drain_standby = {in_before > 0.5 ? 0.3 : vbat}
* HOLD, PB and the driver's failsafe latch are held at their standby levels while the operating
* point is solved (.ic without uic), because the solver lost its way among their leakage-held states.
.nodeset v(xdut.gate)={gate_standby} v(drain)={drain_standby} v(xdut.vcp)={drain_standby} v(xdut.fsen)=0 v(xdut.nb)=0
.ic v(xdut.xdrv.cut)=0 v(xdut.xdrv.cutb)={vh} v(xdut.hold)={drain_standby} v(xdut.pb)={drain_standby}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
* waveforms on a 4 ns grid, also in the runs with a longer step limit
.tran {2 * min(step_limit, 2n)} {tstop} 0 {step_limit}
.save v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(in) v(xdut.fsen) v(xdut.phi) v(xdut.vcp)
+ i(Vvss) i(Vpgnd) i(Vvs) i(Vvh)
.include build/device_save.inc

.control
set wr_singlescale
set wr_vecnames
run
.include build/device_check.inc
linearize
wrdata sequence.txt v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(in) v(xdut.fsen) v(xdut.phi) v(xdut.vcp)
+ i(Vvss) i(Vpgnd) i(Vvs) i(Vvh)
quit 0
.endc
