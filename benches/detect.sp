* detect: VS and VH detect levels of the bias, where HOLD falls and rises
.include cells/supply_monitor.spice
.include cells/supply_monitor.spice
.include cells/bias.spice

.options method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e12

* Each supply ramps down over 200 us from 10 us and back up over 200 us from 220 us, slow against the
* microsecond response of the nanoamp detectors. DRAIN sits at VBAT through 10 ohm. In the regulated
* copies DRAIN moves to 1.6 V between 212 us and 216 us, with the core running, as after a loss.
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
Vdrain_moved drain_moved 0 pwl(0 {vbat} {t_move} {vbat} {t_moved} 1.6)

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

* standby operating point
.nodeset v(hold_vs)={vbat} v(hold_vh)={vbat} v(hold_vs_reg)={vbat} v(hold_vh_reg)={vbat}
+ v(xvs.nb)=0 v(xvh.nb)=0 v(xvs_reg.nb)=0 v(xvh_reg.nb)=0
+ v(xvs.xmon.vsb)=0 v(xvh.xmon.vsb)=0 v(xvs_reg.xmon.vsb)=0 v(xvh_reg.xmon.vsb)=0
+ v(xvs.xmon.vhb)=0 v(xvh.xmon.vhb)=0 v(xvs_reg.xmon.vhb)=0 v(xvh_reg.xmon.vhb)=0

.save v(hold_vs) v(drain_vs) v(supply_vs) v(hold_vh) v(drain_vh) v(supply_vh)
+ v(hold_vs_reg) v(drain_vs_reg) v(supply_vs_reg) v(hold_vh_reg) v(drain_vh_reg) v(supply_vh_reg)
.tran 20n {t_top} 0 50n

.control
run
set failed = 0

* HOLD through half of DRAIN, then the supply level at that moment. A crossing that is not found keeps
* the -1 set before it.
foreach name vs vh vs_reg vh_reg
  let rel = v(hold_$name) - v(drain_$name)/2
  let t_fall = -1
  let t_rise = -1
  meas tran t_fall when rel=0 fall=1 from=10u
  meas tran t_rise when rel=0 rise=1 from=220u
  if t_fall < 0
    echo "ERROR HOLD never falls in case $name"
    set failed = 1
  end
  if t_rise < 0
    echo "ERROR HOLD never rises in case $name"
    set failed = 1
  end
  if t_fall > 0 and t_rise > 0
    meas tran level_fall_$name find v(supply_$name) at=$&t_fall
    meas tran level_rise_$name find v(supply_$name) at=$&t_rise
    meas tran drain_rise_$name find v(drain_$name) at=$&t_rise
  end
end
if $failed = 1
  quit 1
end

* detect levels with DRAIN at VBAT, then the return levels with DRAIN regulated
echo "vs_fall_v = $&level_fall_vs"
echo "vs_rise_v = $&level_rise_vs"
echo "vh_fall_v = $&level_fall_vh"
echo "vh_rise_v = $&level_rise_vh"
echo "DRAIN at the regulated returns: $&drain_rise_vs_reg V and $&drain_rise_vh_reg V"
echo "vs_rise_v = $&level_rise_vs_reg"
echo "vh_rise_v = $&level_rise_vh_reg"

* hysteresis, from the lower of the two returns
let vs_hysteresis = level_rise_vs - level_fall_vs
if level_rise_vs_reg < level_rise_vs
  let vs_hysteresis = level_rise_vs_reg - level_fall_vs
end
let vh_hysteresis = level_rise_vh - level_fall_vh
if level_rise_vh_reg < level_rise_vh
  let vh_hysteresis = level_rise_vh_reg - level_fall_vh
end
echo "vs_hysteresis_v = $&vs_hysteresis"
echo "vh_hysteresis_v = $&vh_hysteresis"
quit 0
.endc
.end
