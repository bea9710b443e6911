* bias block testbench
.include cells/supply_monitor.spice
.include cells/bias.spice

.options method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12

* supplies: VS and VH fall in 1 us at 5 us
Vvs vs_src 0 PWL(0 {vdd} 5u {vdd} 6u 0)
Rvs vs_src vs 1
Vvh vh_src 0 PWL(0 {vh} 5u {vh} 6u 0)
Rvh vh_src vh 1

* IN low before loss, then DRAIN steps to 1.3 V, 1.2 V, 1.0 V and back up to 1.5 V
Vdrain_low dsrc_low 0 PWL(0 {vbat} 40u {vbat} 41u 1.3 50u 1.3 51u 1.2 60u 1.2 61u 1.0 70u 1.0 71u 1.5)
Rdrain_low dsrc_low drain_low 90
Xmon_low drain_low vs vh nb_low pb_low hold_low 0 supply_monitor
Xlow drain_low fsen_low hold_low nb_low pb_low 0 bias
XLnb_low 0 nb_low 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_low drain_low pb_low drain_low drain_low sg13_hv_pmos w=4u l=4u m=12
Cfsen_low fsen_low 0 0.1p
Vrep_low rep_low 0 1
XRrep_low rep_low nb_low 0 0 sg13_hv_nmos w=2u l=4u

* IN high before loss, DRAIN rises from 0.3 V to VBAT in 2 us at 15 us
Vdrain_high dsrc_high 0 PWL(0 0.3 15u 0.3 17u {vbat})
Rdrain_high dsrc_high drain_high 90
Xmon_high drain_high vs vh nb_high pb_high hold_high 0 supply_monitor
Xhigh drain_high fsen_high hold_high nb_high pb_high 0 bias
XLnb_high 0 nb_high 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_high drain_high pb_high drain_high drain_high sg13_hv_pmos w=4u l=4u m=12
Cfsen_high fsen_high 0 0.1p
Vrep_high rep_high 0 1
XRrep_high rep_high nb_high 0 0 sg13_hv_nmos w=2u l=4u

* FSEN thresholds, DRAIN ramps slowly down to 1.0 V and up to 2.6 V once the bias runs
Vdrain_ramp dsrc_ramp 0 PWL(0 {vbat} 10u {vbat} 34u 1.0 40u 1.0 80u 2.6)
Rdrain_ramp dsrc_ramp drain_ramp 90
Xmon_ramp drain_ramp vs vh nb_ramp pb_ramp hold_ramp 0 supply_monitor
Xramp drain_ramp fsen_ramp hold_ramp nb_ramp pb_ramp 0 bias
XLnb_ramp 0 nb_ramp 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_ramp drain_ramp pb_ramp drain_ramp drain_ramp sg13_hv_pmos w=4u l=4u m=12
Cfsen_ramp fsen_ramp 0 0.1p

* standby, VS and VH present, DRAIN at VBAT and at 0.3 V
Vvs_sb vs_sb 0 {vdd}
Vvh_sb vh_sb 0 {vh}
Vdrain_sb drain_sb 0 {vbat}
Xmon_sb drain_sb vs_sb vh_sb nb_sb pb_sb hold_sb 0 supply_monitor
Xsb drain_sb fsen_sb hold_sb nb_sb pb_sb 0 bias
XLnb_sb 0 nb_sb 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_sb drain_sb pb_sb drain_sb drain_sb sg13_hv_pmos w=4u l=4u m=12
Cfsen_sb fsen_sb 0 0.1p
Vvs_on vs_on 0 {vdd}
Vvh_on vh_on 0 {vh}
Vdrain_on drain_on 0 0.3
Xmon_on drain_on vs_on vh_on nb_on pb_on hold_on 0 supply_monitor
Xon drain_on fsen_on hold_on nb_on pb_on 0 bias
XLnb_on 0 nb_on 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_on drain_on pb_on drain_on drain_on sg13_hv_pmos w=4u l=4u m=12
Cfsen_on fsen_on 0 0.1p

* normal mode, VS present, the switch turns off at 10 us so DRAIN rises in 30 ns
Vvs_edge vs_edge 0 {vdd}
Vvh_edge vh_edge 0 {vh}
Vdrain_edge dsrc_edge 0 PWL(0 0.3 10u 0.3 10.03u {vbat})
Rdrain_edge dsrc_edge drain_edge 90
Xmon_edge drain_edge vs_edge vh_edge nb_edge pb_edge hold_edge 0 supply_monitor
Xedge drain_edge fsen_edge hold_edge nb_edge pb_edge 0 bias
XLnb_edge 0 nb_edge 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb_edge drain_edge pb_edge drain_edge drain_edge sg13_hv_pmos w=4u l=4u m=12
Cfsen_edge fsen_edge 0 0.1p

* HIGH and the detectors rest on leakage alone, so steer the operating point
.nodeset v(xlow.high)=0 v(xhigh.high)=0 v(xsb.high)=0 v(xon.high)=0 v(xedge.high)=0 v(xramp.high)=0
+ v(hold_sb)={vbat} v(xmon_sb.vsb)=0 v(xmon_sb.vhb)=0 v(xsb.stx)=0
+ v(hold_low)={vbat} v(xmon_low.vsb)=0 v(xmon_low.vhb)=0 v(xlow.stx)=0
+ v(hold_ramp)={vbat} v(xmon_ramp.vsb)=0 v(xmon_ramp.vhb)=0 v(xramp.stx)=0
+ v(hold_high)=0.3 v(xmon_high.vsb)=0 v(xmon_high.vhb)=0 v(xhigh.stx)=0
+ v(hold_on)=0.3 v(xmon_on.vsb)=0 v(xmon_on.vhb)=0 v(xon.stx)=0
+ v(hold_edge)=0.3 v(xmon_edge.vsb)=0 v(xmon_edge.vhb)=0 v(xedge.stx)=0

.save v(vs) v(drain_low) v(drain_high) v(fsen_low) v(fsen_high)
.save i(Vdrain_low) i(Vdrain_high) i(Vrep_low) i(Vrep_high)
.save i(Vvs_sb) i(Vvh_sb) i(Vdrain_sb) i(Vvs_on) i(Vvh_on) i(Vdrain_on)
.save v(drain_ramp) v(fsen_ramp)
.save i(Vdrain_edge) v(nb_edge)
.tran 1n 80u 0 1n

.control
run
set failed = 0

* reference edge, VS falling through 50%
let vs_half = v(vs)[0]/2
let t_vs = -1e31
meas tran t_vs when v(vs)=$&vs_half fall=1
if t_vs < -1e30
  echo "ERROR no VS edge"
  quit 1
end

* replica current above 100 nA
let irep_low = -i(Vrep_low)
let irep_high = -i(Vrep_high)
let t_bias_low = -1e31
let t_bias_high = -1e31
meas tran t_bias_low when irep_low=100n rise=1
meas tran t_bias_high when irep_high=100n rise=1

* FSEN through half of DRAIN
let fsen_rel_low = v(fsen_low) - v(drain_low)/2
let fsen_rel_high = v(fsen_high) - v(drain_high)/2
let t_fsen_low = -1e31
let t_fsen_high = -1e31
meas tran t_fsen_low when fsen_rel_low=0 rise=1
meas tran t_fsen_high when fsen_rel_high=0 rise=1

* settled bias and DRAIN current, before the DRAIN dips
let bias_low = -1e31
let bias_high = -1e31
let idrain_low = -1e31
let idrain_high = -1e31
meas tran bias_low avg irep_low from=36u to=40u
meas tran bias_high avg irep_high from=36u to=40u
meas tran idrain_low avg i(Vdrain_low) from=36u to=40u
meas tran idrain_high avg i(Vdrain_high) from=36u to=40u

* standby, every supply of the held-off block
let isb_all = i(Vvs_sb) + i(Vvh_sb) + i(Vdrain_sb)
let ion_all = i(Vvs_on) + i(Vvh_on) + i(Vdrain_on)
let isb = -1e31
let ion = -1e31
meas tran isb avg isb_all from=20u to=80u
meas tran ion avg ion_all from=20u to=80u

* normal-mode DRAIN edge, NB disturbance and the current tail
let nb_edge_max = -1e31
let iedge = -1e31
meas tran nb_edge_max max v(nb_edge) from=9u to=20u
meas tran iedge avg i(Vdrain_edge) from=60u to=80u

* FSEN hysteresis, DRAIN held at 1.3 V, 1.2 V, 1.0 V, then back at 1.5 V
let fsen_1v3 = -1e31
let fsen_1v2 = -1e31
let fsen_1v0 = -1e31
let fsen_1v5 = -1e31
meas tran fsen_1v3 find v(fsen_low) at=50u
meas tran fsen_1v2 find v(fsen_low) at=60u
meas tran fsen_1v0 find v(fsen_low) at=70u
meas tran fsen_1v5 find v(fsen_low) at=80u
let bias_1v3 = -1e31
let bias_1v2 = -1e31
let bias_1v0 = -1e31
meas tran bias_1v3 find irep_low at=50u
meas tran bias_1v2 find irep_low at=60u
meas tran bias_1v0 find irep_low at=70u

* DRAIN where FSEN falls and rises again on the slow ramp
let fsen_rel_ramp = v(fsen_ramp) - v(drain_ramp)/2
let t_fall_ramp = -1e31
let t_rise_ramp = -1e31
meas tran t_fall_ramp when fsen_rel_ramp=0 fall=1 from=10u
meas tran t_rise_ramp when fsen_rel_ramp=0 rise=1 from=40u
let fall_v = -1e31
let rise_v = -1e31
if t_fall_ramp > 0
  meas tran fall_v find v(drain_ramp) at=$&t_fall_ramp
end
if t_rise_ramp > 0
  meas tran rise_v find v(drain_ramp) at=$&t_rise_ramp
end

* checks
foreach name nb_edge_max iedge t_bias_low t_bias_high t_fsen_low t_fsen_high bias_low bias_high idrain_low idrain_high isb ion fsen_1v3 fsen_1v2 fsen_1v0 fsen_1v5 bias_1v3 bias_1v2 bias_1v0 fall_v rise_v
  let value = $name
  if value < -1e30
    echo "ERROR measure $name failed"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end

let bias_start_us_low = (t_bias_low - t_vs)*1e6
let bias_start_us_high = (t_bias_high - t_vs)*1e6
let bias_na_low = bias_low*1e9
let bias_na_high = bias_high*1e9
let fsen_us_low = (t_fsen_low - t_vs)*1e6
let fsen_us_high = (t_fsen_high - t_vs)*1e6
let i_drain_ua_low = -idrain_low*1e6
let i_drain_ua_high = -idrain_high*1e6
let i_standby_na = -isb*1e9
let i_standby_na_switch_on = -ion*1e9
let fsen_1v3_v = fsen_1v3
let fsen_1v2_v = fsen_1v2
let fsen_1v0_v = fsen_1v0
let fsen_1v5_v = fsen_1v5
let bias_na_1v3 = bias_1v3*1e9
let bias_na_1v2 = bias_1v2*1e9
let bias_na_1v0 = bias_1v0*1e9
let fsen_fall_v = fall_v
let fsen_rise_v = rise_v
echo "bias_start_us_low = $&bias_start_us_low"
echo "bias_start_us_high = $&bias_start_us_high"
echo "bias_na_low = $&bias_na_low"
echo "bias_na_high = $&bias_na_high"
echo "fsen_us_low = $&fsen_us_low"
echo "fsen_us_high = $&fsen_us_high"
echo "i_drain_ua_low = $&i_drain_ua_low"
echo "i_drain_ua_high = $&i_drain_ua_high"
echo "i_standby_na = $&i_standby_na"
echo "i_standby_na_switch_on = $&i_standby_na_switch_on"
let nb_edge_v = nb_edge_max
let i_edge_tail_na = -iedge*1e9
echo "nb_edge_v = $&nb_edge_v"
echo "i_edge_tail_na = $&i_edge_tail_na"
echo "fsen_1v3_v = $&fsen_1v3_v"
echo "fsen_1v2_v = $&fsen_1v2_v"
echo "fsen_1v0_v = $&fsen_1v0_v"
echo "fsen_1v5_v = $&fsen_1v5_v"
echo "bias_na_1v3 = $&bias_na_1v3"
echo "bias_na_1v2 = $&bias_na_1v2"
echo "bias_na_1v0 = $&bias_na_1v0"
echo "fsen_fall_v = $&fsen_fall_v"
echo "fsen_rise_v = $&fsen_rise_v"
quit
.endc
.end
