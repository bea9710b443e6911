* pump block testbench: VCP headroom over GATE at DRAIN = 1.3 V and GATE = 1.9 V
.include cells/ring.spice
.include cells/pump.spice

Vd drain 0 1.3
Vfsen fsen_source 0 pwl(0 0 1u 0 1.01u 1.3)
Rfsen fsen_source fsen 10k

* bias stand-in: PTAT I_B into unit diodes
Bbias drain nb I=0.5u*(temper+273.15)/300.15
XMnb nb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpbn pb nb 0 0 sg13_hv_nmos w=2u l=4u
XMpb pb pb drain drain sg13_hv_pmos w=4u l=4u

* ring on its own supply, so the pump's current reads apart
Vring dring 0 1.3
Xring dring nb pb fsen phi phib 0 ring
Xpump drain phi phib nb pb fsen vcp gate 0 pump

* gate held at the highest level that regulation needs
Vgate gate_source 0 1.9
Rgate gate gate_source 1k
Cgate gate 0 10p

.options method=gear reltol=1e-4
.tran 1n 30u 0 1n
.save v(vcp) v(gate) i(Vgate) i(Vd)

.control
run
let vcp_v = -1e31
let gate_v = -1e31
let vcp_headroom_v = -1e31
let ich = -1e31
let ipump = -1e31
let headroom = v(vcp) - v(gate)
meas tran vcp_v avg v(vcp) from=20u to=30u
meas tran gate_v avg v(gate) from=20u to=30u
meas tran vcp_headroom_v avg headroom from=20u to=30u
meas tran ich avg i(Vgate) from=20u to=30u
meas tran ipump avg i(Vd) from=20u to=30u
if (vcp_v < -1e30) or (gate_v < -1e30) or (vcp_headroom_v < -1e30) or (ich < -1e30) or (ipump < -1e30)
  echo "pump: a measure failed"
  quit 1
end
let i_ch_ua = ich * 1e6
let i_pump_ua = -ipump * 1e6
echo "vcp_v = $&vcp_v"
echo "gate_v = $&gate_v"
echo "vcp_headroom_v = $&vcp_headroom_v"
echo "i_ch_ua = $&i_ch_ua"
echo "i_pump_ua = $&i_pump_ua"
quit 0
.endc
.end
