* model: switch drain current against gate and drain, and the charge on GATE

* DC transfer
Vgate gate 0 1.8
Vdrain drain 0 1.6
Vpgnd pgnd 0 0
Xsw drain gate pgnd 0 switch

* GATE ramped at 1 V/us, with the switch, its load and the regulator (bias off); the charge is the
* integral of the ramp source's current
Vbat battery 0 {vbat}
Rload battery drain_load 90
Vramp gate_load 0 pwl(0 0 3u 3.0)
Xsw_load drain_load gate_load pgnd 0 switch
Xreg_load drain_load 0 gate_load pgnd 0 regulator

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach level 0.1 0.2 0.4 0.6 0.9 1.2 1.4 1.6 1.8 2.0 2.2 2.5 3.0 3.6 4.0
  alter Vdrain dc = $level
  dc Vgate 0.5 3.0 0.01
  let i_drain = -i(Vdrain)
  set table = switch_$&index
  wrdata $table i_drain
  echo "switch_drain_$&index = $level"
  let index = index + 1
end

tran 2n 3u 0 2n
let i_gate = -i(Vramp)
wrdata gate_charge.txt v(gate_load) v(drain_load) i_gate
quit 0
.endc
.end
