driver block testbench
.include cells/driver.spice
.options method=gear reltol=1e-4

* logic high level of the level shifter
VLOG vlog 0 {vh}

* switching into 10 pF
VHS vhs 0 {vh}
VAS as_src 0 PULSE(0 {vh} 200n 20n 20n 1u 100u)
VABS abs_src 0 PULSE({vh} 0 200n 20n 20n 1u 100u)
RAS as_src as 10k
RABS abs_src abs 10k
XSW as abs gsw 0 0 vhs 0 driver
CSW gsw 0 10p

* static leakage, A high
VHH vhh 0 {vh}
RAH vlog ah 10k
RABH abh 0 10k
XLH ah abh glh 0 0 vhh 0 driver
CLH glh 0 10p

* static leakage, A low
VHL vhl 0 {vh}
RAL al 0 10k
RABL vlog abl 10k
XLL al abl gll 0 0 vhl 0 driver
CLL gll 0 10p

* Supply loss with A high. VIF measures the current from the driver into the VH net.
VHF vhf_src 0 PWL(0 {vh} 5u {vh} 6u 0)
RHF vhf_src vhf_r 1
VIF vhf vhf_r 0
VAF af_src 0 PWL(0 0 1u 0 1.02u {vh} 5u {vh} 6u 0)
RAF af_src af 10k
VABF abf_src 0 PWL(0 {vh} 1u {vh} 1.02u 0)
RABF abf_src abf 10k
VFF ff_src 0 PWL(0 0 20u 0 20.1u 1.6)
RFF ff_src ff 10k
XFS af abf gfs ff 0 vhf 0 driver
CFS gfs 0 10p

* stand-in for the pump, clamped near 2 V once FSEN is high
IPF 0 gfs PWL(0 0 20u 0 20.1u 1u)
DCF gfs clamp dclamp
VCF clamp 0 PWL(0 5 20u 5 20.1u 1.5)
.model dclamp D(is=1e-14)

* GATE held at 1.5 V with FSEN high and VH lost
VHG vhg_r 0 0
RHG vhg_r vhg 1
RAG ag 0 10k
RABG abg 0 10k
VGG ggh 0 1.5
VFG fg 0 1.6
XGH ag abg ggh fg 0 vhg 0 driver

.save v(vhs) v(gsw) i(VHH) i(VHL) v(vhf) v(gfs) i(VIF) i(VGG)
.tran 1n 45u

.control
run

* switching edges
let vhv = -1e31
let t10r = -1e31
let t90r = -1e31
let t90f = -1e31
let t10f = -1e31
let vgmax = -1e31
meas tran vhv find v(vhs) at=100n
let lo = 0.1*vhv
let hi = 0.9*vhv
meas tran t10r when v(gsw)=$&lo rise=1
meas tran t90r when v(gsw)=$&hi rise=1
meas tran t90f when v(gsw)=$&hi fall=1
meas tran t10f when v(gsw)=$&lo fall=1
meas tran vgmax max v(gsw) from=0 to=4u
if (vhv < -1e30) or (t10r < -1e30) or (t90r < -1e30) or (t90f < -1e30) or (t10f < -1e30) or (vgmax < -1e30)
  echo "error: switching measure failed"
  quit 1
end
let t_rise_ns = (t90r - t10r)*1e9
let t_fall_ns = (t10f - t90f)*1e9
let vg_max_v = vgmax
let vg_over_mv = (vgmax - vhv)*1e3

* static leakage from VH, both states
let ileakh = -1e31
let ileakl = -1e31
meas tran ileakh avg i(VHH) from=30u to=45u
meas tran ileakl avg i(VHL) from=30u to=45u
if (ileakh < -1e30) or (ileakl < -1e30)
  echo "error: leakage measure failed"
  quit 1
end
let i_leak_high_na = -ileakh*1e9
let i_leak_low_na = -ileakl*1e9
let i_leak_na = i_leak_high_na
if i_leak_low_na > i_leak_na
  let i_leak_na = i_leak_low_na
end

* handover after supply loss
let tvh = -1e31
let tg = -1e31
let vhalf = 0.5*vhv
meas tran tvh when v(vhf)=$&vhalf fall=1
meas tran tg when v(gfs)=0.7 fall=1
if (tvh < -1e30) or (tg < -1e30)
  echo "error: handover measure failed"
  quit 1
end
let t_handover_us = (tg - tvh)*1e6
let vgrel = -1e31
meas tran vgrel find v(gfs) at=19.9u
if vgrel < -1e30
  echo "error: released GATE measure failed"
  quit 1
end
let vg_released_v = vgrel

* current from the driver into the lost VH while GATE is charged
let ivmax = -1e31
let vgend = -1e31
meas tran ivmax max i(VIF) from=7u to=45u
meas tran vgend find v(gfs) at=45u
if (ivmax < -1e30) or (vgend < -1e30)
  echo "error: VH current measure failed"
  quit 1
end
let i_vh_ua = ivmax*1e6
let vg_charged_v = vgend

* GATE current with FSEN high
let igate = -1e31
meas tran igate avg i(VGG) from=30u to=45u
if igate < -1e30
  echo "error: GATE current measure failed"
  quit 1
end
let i_gate_na = -igate*1e9

echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "vg_max_v = $&vg_max_v"
echo "vg_over_mv = $&vg_over_mv"
echo "i_leak_na = $&i_leak_na"
echo "i_leak_high_na = $&i_leak_high_na"
echo "i_leak_low_na = $&i_leak_low_na"
echo "t_handover_us = $&t_handover_us"
echo "vg_released_v = $&vg_released_v"
echo "i_vh_ua = $&i_vh_ua"
echo "vg_charged_v = $&vg_charged_v"
echo "i_gate_na = $&i_gate_na"
quit
.endc
.end
