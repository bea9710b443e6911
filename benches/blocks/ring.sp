* ring block testbench: ring frequency at DRAIN 1.6 V and 3.6 V, ring current at 1.6 V
.include cells/ring.spice

.param vdrain=1.6
Vd drain 0 {vdrain}
Vfsen fsen_source 0 pwl(0 0 1u 0 1.01u {vdrain})
Rfsen fsen_source fsen 10k

* bias stand-in: PTAT I_B into unit diodes
Bbias drain nb I=0.5u*(temper+273.15)/300.15
XMnb nb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpbn pb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpb pb pb drain drain sg13_hv_pmos w=4u l=4u

* ring on its own supply, so its current reads apart
Vring dring 0 {vdrain}
Xring dring nb pb fsen phi phib 0 ring

* the pump's stage drivers, whose gates PHI and PHIB drive
XMload1p stage1 phi drain drain sg13_hv_pmos w=8u l=0.5u
XMload1n stage1 phi 0 0 sg13_hv_nmos w=3u l=0.6u
XMload2p stage2 phib drain drain sg13_hv_pmos w=8u l=0.5u
XMload2n stage2 phib 0 0 sg13_hv_nmos w=3u l=0.6u

.options method=gear reltol=1e-4
.tran 1n 25u 0 1n
.save v(phi) i(Vring)

.control
* regulation level
alterparam vdrain = 1.6
reset
run
let period_1v6 = 0
let iring = 0
meas tran period_1v6 trig v(phi) val=0.8 rise=3 targ v(phi) val=0.8 rise=9
meas tran iring avg i(Vring) from=10u to=20u
if (period_1v6 <= 0) or (iring >= 0)
  echo "ring: no oscillation measured at DRAIN = 1.6 V"
  quit 1
end
let ring_mhz_1v6 = 6 / period_1v6 / 1e6
let i_ring_ua = -iring * 1e6
echo "ring_mhz_1v6 = $&ring_mhz_1v6"
echo "i_ring_ua = $&i_ring_ua"

* each run makes a new plot, so the first figure is carried in a variable
set mhz_1v6 = $&ring_mhz_1v6

* top of the rail
alterparam vdrain = 3.6
reset
run
let period_3v6 = 0
meas tran period_3v6 trig v(phi) val=1.8 rise=3 targ v(phi) val=1.8 rise=9
if period_3v6 <= 0
  echo "ring: no oscillation measured at DRAIN = 3.6 V"
  quit 1
end
let ring_mhz_3v6 = 6 / period_3v6 / 1e6

echo "ring_mhz_3v6 = $&ring_mhz_3v6"

let ring_mhz = $mhz_1v6
if ring_mhz_3v6 > ring_mhz
  let ring_mhz = ring_mhz_3v6
end
echo "ring_mhz = $&ring_mhz"
quit 0
.endc
.end
