* slow_loss: VS and VH decay with a 300 us time constant, IN low, from the standby operating point
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice

* VS falls through 0.4 V at t_loss; the run ends 60 us later
.param tau = 300u
.param t_decay = 5u
.param t_loss = {t_decay + tau * ln(vdd / 0.4)}
.param tstop = {t_loss + 60u}

* supplies, decaying like decoupled rails once their source has gone
Vbat vbat 0 {vbat}
Rload vbat drain 90
Vvs vs_source 0 exp({vdd} 0 {t_decay} {tau} 1 1)
Rvs vs_source vs 1
Vvh vh_source 0 exp({vh} 0 {t_decay} {tau} 1 1)
Rvh vh_source vh 1
Vpgnd pgnd 0 0
Vvss vss 0 0

* IN low from a kit buffer on VS
Vin in_source 0 0
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

* Standby operating point, as in the failsafe benches. The figures are a delay and a settled level, so
* a 5 ns step limit is enough: it read within 0.5 mV of a 2 ns one. A 10 ns limit stalled the solver at
* slow_cold while the gate charged, with the bias of that time.
* HOLD, PB and the driver's failsafe latch are held at their standby levels while the operating
* point is solved (.ic without uic), because the solver lost its way among their leakage-held states.
.nodeset v(xdut.gate)=0 v(drain)={vbat} v(xdut.vcp)={vbat} v(xdut.fsen)=0 v(xdut.nb)=0
.ic v(xdut.xdrv.cut)=0 v(xdut.xdrv.cutb)={vh} v(xdut.hold)={vbat} v(xdut.pb)={vbat}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.tran 5n {tstop} 0 5n
.save v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(xdut.fsen)
.include build/device_save.inc

.control
set wr_singlescale
set wr_vecnames
run
.include build/device_check.inc
linearize
wrdata sequence.txt v(vs) v(vh) v(vbat) v(drain) v(xdut.gate) v(xdut.fsen)
quit 0
.endc
.end
