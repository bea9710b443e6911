* ring and pump block testbench: ring frequency, VCP, I_CH and drain current at DRAIN = 1.3 V and 1.6 V
.include cells/ring.spice
.include cells/pump.spice

.param vd=1.6
Vd drain 0 {vd}
Vfsen fsen 0 pwl(0 0 1u 0 1.01u {vd})

* bias stand-in: PTAT I_B into unit diodes
Bbias drain nb I=0.5u*(temper+273.15)/300.15
XMnb nb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpbn pb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpb pb pb drain drain sg13_hv_pmos w=4u l=4u

* ring on its own supply, so its current reads apart
Vring dring 0 {vd}
Xring dring nb pb fsen phi phib 0 ring
Xpump drain phi phib nb pb fsen vcp gate 0 pump

* gate held near its regulated level
Cgate gate 0 10p
Vgate gate_ref 0 1.5
Rgate gate gate_ref 1k

.options method=gear reltol=1e-4
.tran 1n 30u 0 1n
.save v(phi) v(vcp) i(Vgate) i(Vd) i(Vring)

.control
let step = 0
foreach supply 1.6 1.3
  alterparam vd = $supply
  reset
  run
  meas tran period trig v(phi) val=0.6 rise=20 targ v(phi) val=0.6 rise=30
  meas tran vcp avg v(vcp) from=20u to=30u
  meas tran ich avg i(Vgate) from=20u to=30u
  meas tran ipump avg i(Vd) from=20u to=30u
  meas tran iring avg i(Vring) from=20u to=30u
  if (period <= 0) or (ich <= 0)
    echo "ring_pump: ring or I_CH not measured"
    quit 1
  end
  let ring_mhz = 10 / period / 1e6
  let i_ch_ua = ich * 1e6
  let i_pump_ua = -ipump * 1e6
  let i_ring_ua = -iring * 1e6
  let step = step + 1
  echo "ring_mhz_$&step = $&ring_mhz"
  echo "vcp_v_$&step = $&vcp"
  echo "i_ch_ua_$&step = $&i_ch_ua"
  echo "i_pump_ua_$&step = $&i_pump_ua"
  echo "i_ring_ua_$&step = $&i_ring_ua"
end
quit 0
.endc
.end
