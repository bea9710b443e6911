* slow_rise: VBAT rises from 0 in 1 ms with VS and VH dead, IN low
.include cells/towdrive.spice
.include cells/level_shifter.spice
.include cells/driver.spice
.include cells/supply_monitor.spice
.include cells/bias.spice
.include cells/ring.spice
.include cells/pump.spice
.include cells/regulator.spice
.include cells/switch.spice

Vbat vbat 0 pwl(0 0 1m {vbat})
Rload vbat drain 90
Vvs vs 0 0
Vvh vh 0 0
Vpgnd pgnd 0 0
Vvss vss 0 0
Vin in_source 0 0
Rin in_source in_buffer 1k
Xinbuf in in_buffer vs 0 sg13g2_buf_1

Xdut in vs vh drain pgnd vss towdrive

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.tran 5n 1.1m 0 2n
.save v(vbat) v(drain) v(xdut.gate) v(xdut.fsen)

.control
run
let t_fsen = -1
let vd_min = -1
let vd_max = -1
let vbat_at_fsen = -1
meas tran t_fsen when v(xdut.fsen)=1.0 rise=1
meas tran vbat_at_fsen find v(vbat) at=$&t_fsen
meas tran vd_min min v(drain) from=1.05m to=1.1m
meas tran vd_max max v(drain) from=1.05m to=1.1m
if (t_fsen <= 0) or (vbat_at_fsen < 0) or (vd_min <= 0) or (vd_max <= 0)
  echo "slow_rise: a figure was not measured"
  quit 1
end
let t_fsen_us = t_fsen * 1e6
echo "t_fsen_us = $&t_fsen_us"
echo "vbat_at_fsen_v = $&vbat_at_fsen"
echo "vd_min_v = $&vd_min"
echo "vd_max_v = $&vd_max"
quit 0
.endc
.end
