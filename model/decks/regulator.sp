* model: regulator sink I_DIS against DRAIN, at several GATE levels
* Only the bias runs from a fixed 1.6 V, so its NB stays put while the regulator's DRAIN sweeps.

* bias, supplies lost
Vbias_drain bias_drain 0 1.6
Xmon bias_drain 0 0 nb pb hold 0 supply_monitor
Xbias bias_drain fsen hold nb pb 0 bias
Cfsen fsen 0 0.1p
Vrep replica 0 1.0
XMrep replica nb 0 0 sg13_hv_nmos w=2u l=4u

* regulator
Vdrain drain 0 1.6
Vgate gate 0 1.8
Vpgnd pgnd 0 0
Xreg drain nb gate pgnd 0 regulator

* NB and PB units alone, for their gm/I at the bias current
Vunit_n unit_n_gate 0 0.7
Vunit_n_drain unit_n_drain 0 1.0
XMunit_n unit_n_drain unit_n_gate 0 0 sg13_hv_nmos w=2u l=4u
Vunit_p unit_p_gate 0 0.9
Vunit_p_source unit_p_source 0 1.6
XMunit_p 0 unit_p_gate unit_p_source unit_p_source sg13_hv_pmos w=4u l=4u

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.nodeset v(nb)=0.7 v(hold)=0
.save i(Vgate) i(Vdrain) i(Vrep) i(Vunit_n_drain) i(Vunit_p_source) v(xreg.vref) v(xreg.vref_diode)
+ v(xbias.rs)

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach level 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6
  alter Vgate dc = $level
  dc Vdrain 1.0 2.4 0.002
  let i_dis = -i(Vgate)
  let i_reg = -i(Vdrain)
  let i_bias = -i(Vrep)
  set table = regulator_$&index
  wrdata $table i_dis i_reg i_bias
  echo "regulator_gate_$&index = $level"
  let index = index + 1
end

* reference at the middle of the sweep
op
let reference = v(xreg.vref)
let diode = v(xreg.vref_diode)
let resistor = v(xbias.rs)
echo "reference_v = $&reference"
echo "reference_diode_v = $&diode"
echo "bias_resistor_v = $&resistor"

dc Vunit_n 0.3 1.2 0.001
let i_unit = -i(Vunit_n_drain)
wrdata unit_nmos.txt i_unit
dc Vunit_p 0.2 1.3 0.001
let i_unit = -i(Vunit_p_source)
wrdata unit_pmos.txt i_unit
quit 0
.endc
.end
