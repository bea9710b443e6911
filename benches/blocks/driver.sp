driver block testbench
.include cells/driver.spice
.include cells/level_shifter.spice
.include cells/switch.spice
.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

* logic high level of the level shifter
VLOG vlog 0 {vh}

* HOLD at the drain level in normal mode: VBAT with the switch off, 0.3 V with it on
VHOLDN holdn_src 0 PWL(0 {vbat} 150n {vbat} 170n 0.3)

* switching into 10 pF, HOLD low once the latch is cleared
VHS vhs 0 {vh}
VAS as_src 0 PULSE(0 {vh} 200n 20n 20n 1u 100u)
VABS abs_src 0 PULSE({vh} 0 200n 20n 20n 1u 100u)
RAS as_src as 10k
RABS abs_src abs 10k
RHS holdn_src hs 10k
XSW as abs gsw 0 hs vhs 0 driver
CSW gsw 0 10p

* static leakage, A high
VHH vhh 0 {vh}
RAH vlog ah 10k
RABH abh 0 10k
RHH holdn_src hh 10k
XLH ah abh glh 0 hh vhh 0 driver
CLH glh 0 10p

* static leakage, A low
VHL vhl 0 {vh}
RAL al 0 10k
RABL vlog abl 10k
RHL holdn_src hl 10k
XLL al abl gll 0 hl vhl 0 driver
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
VHOF hof_src 0 PWL(0 {vbat} 150n {vbat} 170n 0.3 5u 0.3 5.1u 0)
RHOF hof_src hof 10k
XFS af abf gfs ff hof vhf 0 driver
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

* Failsafe cases on the driver alone. A and AB come from the level shifter, GATE carries the switch
* with its 90 ohm load and C_COMP, and a 1 uA source stands in for I_CH. A diode and 500 kohm to
* 0.6 V stand in for the regulator's sink, so the gate settles near 1.55 V. I_CH and the sink follow
* FSEN. FSEN and HOLD are at the regulated drain level, 1.3 V, the lowest that the latch must read.
VBATF vbatf 0 {vbat}

* (a) VH present, VS lost with IN low, FSEN rises; then VS returns with IN high
VVSA vsa_src 0 PWL(0 {vdd} 2u {vdd} 3u 0 30u 0 31u {vdd})
RVSA vsa_src vsa 1
VVHA vha_src 0 {vh}
RVHA vha_src vha_r 1
VIA vha vha_r 0
VINA ina_src 0 PWL(0 0 30u 0 30.1u {vdd})
RINA ina_src ina_buf 1k
XINA ina ina_buf vsa 0 sg13g2_buf_1
XLSA ina aa aba vsa vha 0 level_shifter
VHOA hoa_src 0 PWL(0 {vbat} 3u {vbat} 3.1u 0 32u 0 32.1u 1.3)
RHOA hoa_src hoa 10k
VFSA fsa_src 0 PWL(0 0 5u 0 5.1u 1.3 32.5u 1.3 32.6u 0)
RFSA fsa_src fsa 10k
XDA aa aba ga fsa hoa vha 0 driver
XSWA da ga 0 0 switch
XCA1 ga 0 cap_cmim w=60u l=60u
XCA2 ga 0 cap_cmim w=60u l=60u
RLA vbatf da 90
ICHA 0 ga PWL(0 0 5u 0 5.1u 1u 32.5u 1u 32.6u 0)
DSA ga sa dclamp
RSA sa sa_ref 500k
VRA sa_ref 0 PWL(0 5 5u 5 5.1u 0.6 32.5u 0.6 32.6u 5)

* (b) VS and VH decay with a 300 us time constant, IN high; FSEN rises with VH near 2 V, above the
* level where I_CH holds GATE, so the decaying VH passes GATE while the driver is cut
VVSB vsb_src 0 EXP({vdd} 0 5u 300u 1 1)
RVSB vsb_src vsb 1
VVHB vhb_src 0 EXP({vh} 0 5u 300u 1 1)
RVHB vhb_src vhb_r 1
VIB vhb vhb_r 0
VINB inb_src 0 {vdd}
RINB inb_src inb_buf 1k
XINB inb inb_buf vsb 0 sg13g2_buf_1
XLSB inb ab abb vsb vhb 0 level_shifter
VHOB hob_src 0 PWL(0 0.3 120u 0.3 120.1u 0)
RHOB hob_src hob 10k
VFSB fsb_src 0 PWL(0 0 150u 0 150.1u 1.3)
RFSB fsb_src fsb 10k
XDB ab abb gb fsb hob vhb 0 driver
XSWB db gb 0 0 switch
XCB1 gb 0 cap_cmim w=60u l=60u
XCB2 gb 0 cap_cmim w=60u l=60u
RLB vbatf db 90
ICHB 0 gb PWL(0 0 150u 0 150.1u 1u)
DSB gb sb dclamp
RSB sb sb_ref 500k
VRB sb_ref 0 PWL(0 5 150u 5 150.1u 0.6)

* (c) VH rises from 0 to 3.6 V in 1 us in failsafe with VS absent, IN low; (d) then VS and HOLD
* return and FSEN falls
VVSC vsc_src 0 PWL(0 0 30u 0 31u {vdd})
RVSC vsc_src vsc 1
VVHC vhc_src 0 PWL(0 0 5u 0 6u 3.6)
RVHC vhc_src vhc_r 1
VIC vhc vhc_r 0
VINC inc_src 0 0
RINC inc_src inc_buf 1k
XINC inc inc_buf vsc 0 sg13g2_buf_1
XLSC inc ac abc vsc vhc 0 level_shifter
VHOC hoc_src 0 PWL(0 0 32u 0 32.1u 1.3)
RHOC hoc_src hoc 10k
VFSC fsc_src 0 PWL(0 1.3 32.5u 1.3 32.6u 0)
RFSC fsc_src fsc 10k
XDC ac abc gc fsc hoc vhc 0 driver
XSWC dc gc 0 0 switch
XCC1 gc 0 cap_cmim w=60u l=60u
XCC2 gc 0 cap_cmim w=60u l=60u
RLC vbatf dc 90
ICHC 0 gc PWL(0 1u 32.5u 1u 32.6u 0)
DSC gc sc dclamp
RSC sc sc_ref 500k
VRC sc_ref 0 PWL(0 0.6 32.5u 0.6 32.6u 5)

* The latches start cleared, as after a standby with HOLD high, and case (c) starts set by FSEN.
* Without rshunt (1 Tohm from every node to ground) the operating point failed and the transient op
* left GATE of case (c) 0.4 V below its level.
.nodeset v(xsw.cut)=0 v(xlh.cut)=0 v(xll.cut)=0 v(xfs.cut)=0 v(xda.cut)=0 v(xdb.cut)=0
+ v(xsw.cutb)={vh} v(xlh.cutb)={vh} v(xll.cutb)={vh} v(xfs.cutb)={vh} v(xda.cutb)={vh} v(xdb.cutb)={vh}
+ v(gb)={vh} v(db)=0.3 v(gc)=1.5

.save v(vhs) v(gsw) i(VHH) i(VHL) v(vhf) v(gfs) i(VIF) i(VGG)
+ v(ga) v(da) v(vha) i(VIA) v(hoa) v(fsa)
+ v(gb) v(vhb) i(VIB)
+ v(gc) v(dc) v(vhc) i(VIC) v(hoc) v(vbatf)
.tran 5n 400u 0 20n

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

* (a) VH present: GATE released by FSEN, VH current once settled, then the return with IN high
let tfa = -1e31
let tga = -1e31
let vga = -1e31
let iva = -1e31
let tha = -1e31
let tona = -1e31
meas tran tfa when v(fsa)=0.65 rise=1
meas tran tga when v(ga)=1.0 rise=1
meas tran vga find v(ga) at=30u
meas tran iva avg i(VIA) from=20u to=30u
meas tran tha when v(hoa)=0.65 rise=1
let vhon = vhv - 0.1
meas tran tona when v(ga)=$&vhon rise=1 from=32u
if (tfa < -1e30) or (tga < -1e30) or (vga < -1e30) or (iva < -1e30) or (tha < -1e30) or (tona < -1e30)
  echo "error: measure of case (a) failed"
  quit 1
end
let t_release_us = (tga - tfa)*1e6
let vg_fsen_v = vga
let i_vh_fsen_ua = -iva*1e6
let t_return_on_us = (tona - tha)*1e6

* (b) slow decay with IN high: GATE held up by I_CH, not by the decaying VH
let vgb = -1e31
let vhend = -1e31
let ivb = -1e31
meas tran vgb find v(gb) at=399u
meas tran vhend find v(vhb) at=399u
meas tran ivb avg i(VIB) from=380u to=399u
if (vgb < -1e30) or (vhend < -1e30) or (ivb < -1e30)
  echo "error: measure of case (b) failed"
  quit 1
end
let vg_decay_v = vgb
let vg_above_vh_v = vgb - vhend
let i_vh_decay_ua = -ivb*1e6

* (c) VH rise in failsafe: GATE undisturbed, VH current once settled
let vgc0 = -1e31
let vgcmax = -1e31
let vgcmin = -1e31
let ivc = -1e31
meas tran vgc0 find v(gc) at=4.9u
meas tran vgcmax max v(gc) from=4.9u to=30u
meas tran vgcmin min v(gc) from=4.9u to=30u
meas tran ivc avg i(VIC) from=20u to=30u
if (vgc0 < -1e30) or (vgcmax < -1e30) or (vgcmin < -1e30) or (ivc < -1e30)
  echo "error: measure of case (c) failed"
  quit 1
end
let vg_rise_up_mv = (vgcmax - vgc0)*1e3
let vg_rise_down_mv = (vgc0 - vgcmin)*1e3
let i_vh_rise_ua = -ivc*1e6

* (d) return with IN low: the switch turns off
let thc = -1e31
let toffc = -1e31
let dhalf = 0.5*v(vbatf)[0]
meas tran thc when v(hoc)=0.65 rise=1
meas tran toffc when v(dc)=$&dhalf rise=1 from=32u
if (thc < -1e30) or (toffc < -1e30)
  echo "error: measure of case (d) failed"
  quit 1
end
let t_return_off_us = (toffc - thc)*1e6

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
echo "t_release_us = $&t_release_us"
echo "vg_fsen_v = $&vg_fsen_v"
echo "i_vh_fsen_ua = $&i_vh_fsen_ua"
echo "t_return_on_us = $&t_return_on_us"
echo "vg_decay_v = $&vg_decay_v"
echo "vg_above_vh_v = $&vg_above_vh_v"
echo "i_vh_decay_ua = $&i_vh_decay_ua"
echo "vg_rise_up_mv = $&vg_rise_up_mv"
echo "vg_rise_down_mv = $&vg_rise_down_mv"
echo "i_vh_rise_ua = $&i_vh_rise_ua"
echo "t_return_off_us = $&t_return_off_us"
quit
.endc
.end
