* level shifter block testbench: delays into the driver's input load, and VH leakage
.include cells/level_shifter.spice

Vvs vs 0 {vdd}
Vvh vh 0 {vh}
Vin in_source 0 pulse(0 {vdd} 100n 5n 5n 500n 1u)
Rin in_source in 1k
Xls in a ab vs vh 0 level_shifter
* driver input gates
Ca a 0 30f
Cab ab 0 30f

.tran 0.5n 1.2u
.save v(in) v(a) v(vs) v(vh) i(Vvh)

.control
run
let in_half = v(vs)[0] / 2
let vh_half = v(vh)[0] / 2
meas tran t_up trig v(in) val=$&in_half rise=1 targ v(a) val=$&vh_half rise=1
meas tran t_down trig v(in) val=$&in_half fall=1 targ v(a) val=$&vh_half fall=1
meas tran ivh avg i(Vvh) from=0.9u to=1.0u
if (t_up <= 0) or (t_down <= 0)
  echo "level_shifter: delay not measured"
  quit 1
end
let t_up_ns = t_up * 1e9
let t_down_ns = t_down * 1e9
let i_leak_na = -ivh * 1e9
echo "t_up_ns = $&t_up_ns"
echo "t_down_ns = $&t_down_ns"
echo "i_leak_na = $&i_leak_na"
quit 0
.endc
.end
