* detect: VS and VH detect levels and detect times of the supply monitor
.include cells/supply_monitor.spice
.include cells/bias.spice

.options method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12

* Each supply ramps down over 200 us from 10 us and back up over 200 us from 220 us, slow against the
* microsecond response of the nanoamp detectors. DRAIN sits at VBAT through 10 ohm. In the regulated
* copies DRAIN moves to 1.3 V between 212 us and 216 us, with the core running, as after a loss.
.param t_down = 10u
.param t_low = 210u
.param t_up = 220u
.param t_top = 420u
.param t_move = 212u
.param t_moved = 216u

Vvs_ramp vs_ramp 0 pwl(0 {vdd} {t_down} {vdd} {t_low} 0 {t_up} 0 {t_top} {vdd})
Vvh_ramp vh_ramp 0 pwl(0 {vh} {t_down} {vh} {t_low} 0 {t_up} 0 {t_top} {vh})
Vvs_fixed vs_fixed 0 {vdd}
Vvh_fixed vh_fixed 0 {vh}
Vdrain_fixed drain_fixed 0 {vbat}
Vdrain_moved drain_moved 0 pwl(0 {vbat} {t_move} {vbat} {t_moved} 1.3)

* Detect time: a supply steps in 1 us from its range minimum to 0.1 V under the level that the ramp
* found, with DRAIN at VBAT and at 1.9 V. The first run parks the steps at the minimum.
.param vs_min = 1.08
.param vh_min = 3.0
.param vs_step = 1.08
.param vh_step = 3.0
.param t_step = 10u
Vvs_step vs_step_source 0 pwl(0 {vs_min} {t_step} {vs_min} {t_step + 1u} {vs_step})
Vvh_step vh_step_source 0 pwl(0 {vh_min} {t_step} {vh_min} {t_step + 1u} {vh_step})
Vvs_min vs_min_source 0 {vs_min}
Vvh_min vh_min_source 0 {vh_min}
Vdrain_low drain_low 0 1.9

* one bias per case, each with the NB and PB units of the other blocks, FSEN and HOLD loads
.subckt case drain_source vs_source vh_source hold drain vs vh
Rdrain drain_source drain 10
Rvs vs_source vs 1
Rvh vh_source vh 1
Xmon drain vs vh nb pb hold 0 supply_monitor
Xbias drain fsen hold nb pb 0 bias
XLnb 0 nb 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb drain pb drain drain sg13_hv_pmos w=4u l=4u m=12
Cfsen fsen 0 0.1p
Chold hold 0 20f
.ends

Xvs drain_fixed vs_ramp vh_fixed hold_vs drain_vs supply_vs other_vs case
Xvh drain_fixed vs_fixed vh_ramp hold_vh drain_vh other_vh supply_vh case
Xvs_reg drain_moved vs_ramp vh_fixed hold_vs_reg drain_vs_reg supply_vs_reg other_vs_reg case
Xvh_reg drain_moved vs_fixed vh_ramp hold_vh_reg drain_vh_reg other_vh_reg supply_vh_reg case
Xvs_t drain_fixed vs_step_source vh_min_source hold_vs_t drain_vs_t supply_vs_t other_vs_t case
Xvs_t19 drain_low vs_step_source vh_min_source hold_vs_t19 drain_vs_t19 supply_vs_t19 other_vs_t19 case
Xvh_t drain_fixed vs_min_source vh_step_source hold_vh_t drain_vh_t other_vh_t supply_vh_t case
Xvh_t19 drain_low vs_min_source vh_step_source hold_vh_t19 drain_vh_t19 other_vh_t19 supply_vh_t19 case

* standby operating point; the solver found none with DRAIN at 1.9 V unless HOLD was held there
.ic v(hold_vs_t)={vbat} v(hold_vh_t)={vbat} v(hold_vs_t19)=1.9 v(hold_vh_t19)=1.9
.nodeset v(hold_vs)={vbat} v(hold_vh)={vbat} v(hold_vs_reg)={vbat} v(hold_vh_reg)={vbat}
+ v(xvs.nb)=0 v(xvh.nb)=0 v(xvs_reg.nb)=0 v(xvh_reg.nb)=0
+ v(xvs.xmon.vsb)=0 v(xvh.xmon.vsb)=0 v(xvs_reg.xmon.vsb)=0 v(xvh_reg.xmon.vsb)=0
+ v(xvs.xmon.vhb)=0 v(xvh.xmon.vhb)=0 v(xvs_reg.xmon.vhb)=0 v(xvh_reg.xmon.vhb)=0
+ v(xvs_t.nb)=0 v(xvh_t.nb)=0 v(xvs_t19.nb)=0 v(xvh_t19.nb)=0
+ v(xvs_t.xmon.vsb)=0 v(xvh_t.xmon.vsb)=0 v(xvs_t19.xmon.vsb)=0 v(xvh_t19.xmon.vsb)=0
+ v(xvs_t.xmon.vhb)=0 v(xvh_t.xmon.vhb)=0 v(xvs_t19.xmon.vhb)=0 v(xvh_t19.xmon.vhb)=0

.save v(hold_vs) v(drain_vs) v(supply_vs) v(hold_vh) v(drain_vh) v(supply_vh)
+ v(hold_vs_reg) v(drain_vs_reg) v(supply_vs_reg) v(hold_vh_reg) v(drain_vh_reg) v(supply_vh_reg)
+ v(hold_vs_t) v(drain_vs_t) v(hold_vh_t) v(drain_vh_t) v(hold_vs_t19) v(drain_vs_t19) v(hold_vh_t19) v(drain_vh_t19)
.tran 20n {t_top} 0 50n

.control
run

* HOLD through half of DRAIN, then the supply level at that moment. Where HOLD does not fall, the
* bottom of the ramp (0 V) is printed as the level, and where it does not return, the top of the ramp,
* so that the row fails rather than the run.
foreach name vs vh vs_reg vh_reg
  let rel = v(hold_$name) - v(drain_$name)/2
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when rel=0 fall=1 from=10u to=220u
  meas tran t_rise when rel=0 rise=1 from=220u
  let level_fall_$name = 0
  let level_rise_$name = v(supply_$name)[length(time) - 1]
  let returned_$name = 0
  if t_fall > 0
    meas tran level_fall_$name find v(supply_$name) at=$&t_fall
  else
    echo "HOLD never falls in case $name"
  end
  if t_rise > 0
    meas tran level_rise_$name find v(supply_$name) at=$&t_rise
    let returned_$name = 1
  else
    echo "HOLD never returns in case $name"
  end
end

* detect levels with DRAIN at VBAT, then the return levels with DRAIN at 1.3 V
echo "vs_fall_v = $&level_fall_vs"
echo "vs_rise_v = $&level_rise_vs"
echo "vh_fall_v = $&level_fall_vh"
echo "vh_rise_v = $&level_rise_vh"
echo "vs_rise_v = $&level_rise_vs_reg"
echo "vh_rise_v = $&level_rise_vh_reg"

* hysteresis, from the lower of the two returns; a return that never came counts as none
let vs_hysteresis = level_rise_vs - level_fall_vs
if level_rise_vs_reg < level_rise_vs
  let vs_hysteresis = level_rise_vs_reg - level_fall_vs
end
if returned_vs * returned_vs_reg = 0
  let vs_hysteresis = 0
end
let vh_hysteresis = level_rise_vh - level_fall_vh
if level_rise_vh_reg < level_rise_vh
  let vh_hysteresis = level_rise_vh_reg - level_fall_vh
end
if returned_vh * returned_vh_reg = 0
  let vh_hysteresis = 0
end
echo "vs_hysteresis_v = $&vs_hysteresis"
echo "vh_hysteresis_v = $&vh_hysteresis"

* detect times, from the start of each step to HOLD through half of DRAIN. Where HOLD has not fallen
* by the end of the window, the window length is printed, which is less than the true time.
let vs_target = level_fall_vs - 0.1
let vh_target = level_fall_vh - 0.1
alterparam vs_step = $&vs_target
alterparam vh_step = $&vh_target
set vs_target_v = $&vs_target
set vh_target_v = $&vh_target
reset
tran 20n 40u 0 50n
let t_start = 10e-6
let t_end = t_start + 30e-6
foreach name vs_t vs_t19 vh_t vh_t19
  let rel = v(hold_$name) - v(drain_$name)/2
  let t_fall = -1
  meas tran t_fall when rel=0 fall=1 from=$&t_start to=$&t_end
  let t_us = 30
  if t_fall > 0
    let t_us = (t_fall - t_start) * 1e6
  else
    echo "HOLD did not fall within 30 us in case $name"
  end
  let time_$name = t_us
end
echo "VS stepped to $vs_target_v V, VH to $vh_target_v V"
echo "vs_time_us = $&time_vs_t"
echo "vs_time_1v9_us = $&time_vs_t19"
echo "vh_time_us = $&time_vh_t"
echo "vh_time_1v9_us = $&time_vh_t19"
quit 0
.endc
.end
