* model: I_CH, its ripple and the ring, with DRAIN and GATE held
* DRAIN rises to VBAT in 1 us and stays there to 5 us with GATE at 1.0 V, as while the gate charges.
* Then both move to the regulation point vd and vg that the model gives, and the run lasts tstop.

* bias, supplies lost
* DRAIN rises from 0 V, so the operating point is trivial (from VBAT it failed at fast_hot and 27 C),
* and the drain detector raises FSEN before DRAIN falls to vd.
Vdrain drain 0 pwl(0 0 1u {vbat} 5u {vbat} 6u {vd})
Xmon drain 0 0 nb pb hold 0 supply_monitor
Xbias drain fsen hold nb pb 0 bias
Vrep replica 0 1.0
XMrep replica nb 0 0 sg13_hv_nmos w=2u l=4u

* ring and pump on DRAIN
Xring drain nb pb fsen phi phib 0 ring
Xpump drain phi phib nb pb fsen vcp gate 0 pump

* GATE held through 1 kohm, with the gate's own capacitance
Vgate gate_source 0 pwl(0 0 1u 1.0 5u 1.0 6u {vg})
Rgate gate gate_source 1k
Cgate gate 0 10p

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.tran 1n {tstop} 0 1n
.save v(phi) v(drain) v(vcp) i(Vgate) i(Vdrain) i(Vrep)

.control
set wr_singlescale
set wr_vecnames
run
linearize
let i_charge = i(Vgate)
let i_pump = -i(Vdrain)
let i_bias = -i(Vrep)
wrdata pump.txt v(phi) v(drain) v(vcp) i_charge i_pump i_bias
quit 0
.endc
.end
