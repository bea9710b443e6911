* regulator block bench
.include cells/regulator.spice

* bias stand-in, PTAT current from an rppd like the bias core
Bptat ptat 0 V=69.5m*(temper+273.15)/300.15
XRbias ptat ptat_sense 0 rppd w=0.5u l=272u
Vptat ptat_sense 0 0
Fbias 0 nb Vptat 1
XMnb nb nb 0 0 sg13_hv_nmos w=2u l=4u

* charge current, two NB units mirrored from a 3.0 V rail
Vrail rail 0 3.0
XMch1 charge_mirror nb 0 0 sg13_hv_nmos w=2u l=4u
XMch2 charge_mirror nb 0 0 sg13_hv_nmos w=2u l=4u
XMpd1 charge_mirror charge_mirror rail rail sg13_hv_pmos w=4u l=4u
XMpd2 charge_mirror charge_mirror rail rail sg13_hv_pmos w=4u l=4u

* static transfer, GATE held at 1.5 V
XMcs1 charge_static charge_mirror rail rail sg13_hv_pmos w=4u l=4u
XMcs2 charge_static charge_mirror rail rail sg13_hv_pmos w=4u l=4u
Vcharge_static charge_static 0 1.5
Vdrain_static drain_static 0 1.6
Vgate_static gate_static 0 1.5
Xstatic drain_static nb gate_static 0 0 regulator

* closed loop on the switch, VBAT steps up by 0.1 V at 30 us
* VBAT is 0 in the static sweep because the loop's own operating point is ill-posed (the gate
* is a pure integrator) and a failed solve there spoils the first sweep point.
Vbat battery 0 DC 0 PWL(0 {vbat} 30u {vbat} 30.1u {vbat+0.1})
Rload battery drain 90
XMswitch drain gate 0 0 sg13_hv_nmos w=300u l=0.6u ng=30
XMcl1 gate charge_mirror rail rail sg13_hv_pmos w=4u l=4u
XMcl2 gate charge_mirror rail rail sg13_hv_pmos w=4u l=4u
Vdrain_pin drain drain_pin 0
Xloop drain_pin nb gate 0 0 regulator
Cw_gate gate 0 5f

* bias off, DRAIN and GATE stepped through the normal-mode extremes
Vdrain_off drain_off 0 PWL(0 3.6 10u 3.6 10.1u 3.6 20u 3.6 20.1u 0.3 30u 0.3 30.1u 0.3)
Vgate_off gate_off 0 PWL(0 3.6 10u 3.6 10.1u 0 20u 0 20.1u 3.6 30u 3.6 30.1u 0)
Xoff drain_off 0 gate_off 0 0 regulator

* Start the gate well below its settled value, so the run shows the loop acquiring
* and not just an operating point.
.ic v(gate)=0.9
.save v(drain) v(gate) vgate_static#branch vcharge_static#branch vdrain_pin#branch vdrain_off#branch vgate_off#branch

.control
* static transfer
let v_reg = -1e31
let slope = -1e31
let i_max = -1e31
let v_low = -1e31
let v_high = -1e31
dc Vdrain_static 1.0 2.4 0.002
let i_dis = -i(Vgate_static)
let i_ch = i(Vcharge_static)
let error = i_dis - i_ch
let g = deriv(i_dis)
meas dc v_reg when error=0
meas dc slope find g at=$&v_reg
meas dc i_max max i_dis
let i_low = 0.1*i_max
let i_high = 0.9*i_max
meas dc v_high when i_dis=$&i_low fall=1
meas dc v_low when i_dis=$&i_high fall=1
if (v_reg < -1e30) or (slope < -1e30) or (i_max < -1e30) or (v_low < -1e30) or (v_high < -1e30)
  echo "ERROR: static transfer measure failed"
  quit 1
end
let width = v_high - v_low
let g_reg = -slope*1e6
let ratio_max = i_max/i_ch[0]
if (width < 0) or (width > 1.4) or (ratio_max < 1) or (ratio_max > 3)
  echo "ERROR: static transfer out of range, check convergence"
  quit 1
end
echo "v_reg_v = $&v_reg"
echo "width_v = $&width"
echo "g_reg_us = $&g_reg"
echo "i_dis_max_ratio = $&ratio_max"

* closed loop and leakage
let vd_settled = -1e31
let vd_max = -1e31
let vd_min = -1e31
let peak = -1e31
let t_peak = -1e31
let final = -1e31
let valley = -1e31
let i_drain = -1e31
* The loop has no ring here, so a 10 ns step resolves it and keeps the extracted run short.
tran 10n 50u
meas tran vd_settled avg v(drain) from=20u to=30u
meas tran vd_max max v(drain) from=20u to=30u
meas tran vd_min min v(drain) from=20u to=30u
meas tran i_drain avg i(Vdrain_pin) from=20u to=30u
meas tran peak max v(drain) from=30u to=50u
meas tran final avg v(drain) from=45u to=50u
let near_peak = peak - 0.01*(peak - final)
meas tran t_peak when v(drain)=$&near_peak rise=1 td=30u
meas tran valley min v(drain) from=$&t_peak to=50u
if (vd_settled < -1e30) or (vd_max < -1e30) or (vd_min < -1e30) or (i_drain < -1e30)
  echo "ERROR: closed-loop measure failed"
  quit 1
end
if (peak < -1e30) or (t_peak < -1e30) or (final < -1e30) or (valley < -1e30)
  echo "ERROR: step measure failed"
  quit 1
end
let ripple = (vd_max - vd_min)*1e3
let first = peak - final
let second = final - valley
if first < 1e-3
  echo "ERROR: no drain response to the VBAT step"
  quit 1
end
let overshoot = second/first

let leak_worst = 0
foreach t_end 10u 20u 30u 40u
  let leak_drain = -1e31
  let leak_gate = -1e31
  let t_start = $t_end - 2u
  meas tran leak_drain avg i(Vdrain_off) from=$&t_start to=$t_end
  meas tran leak_gate avg i(Vgate_off) from=$&t_start to=$t_end
  if (leak_drain < -1e30) or (leak_gate < -1e30)
    echo "ERROR: leakage measure failed"
    quit 1
  end
  let leak = abs(leak_drain) + abs(leak_gate)
  if leak > leak_worst
    let leak_worst = leak
  end
end
let i_drain_ua = i_drain*1e6
let i_leak_na = leak_worst*1e9

echo "vd_settled_v = $&vd_settled"
echo "ripple_mv = $&ripple"
echo "overshoot = $&overshoot"
echo "i_drain_ua = $&i_drain_ua"
echo "i_leak_na = $&i_leak_na"
quit
.endc
.end
