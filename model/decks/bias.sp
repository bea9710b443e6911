* model: bias start after the supplies are lost, DRAIN at VBAT

* supplies fall in 1 us at 5 us, through 1 ohm
Vvs vs_source 0 pwl(0 {vdd} 5u {vdd} 6u 0)
Rvs vs_source vs 1
Vvh vh_source 0 pwl(0 {vh} 5u {vh} 6u 0)
Rvh vh_source vh 1

* bias on DRAIN from VBAT, with the NB and PB units of the other blocks
Vbat battery 0 {vbat}
Rload battery drain 90
Xmon drain vs vh nb pb hold 0 supply_monitor
Xbias drain fsen hold nb pb 0 bias
XLnb 0 nb 0 0 sg13_hv_nmos w=2u l=4u m=24
XLpb drain pb drain drain sg13_hv_pmos w=4u l=4u m=12
Cfsen fsen 0 0.1p
Vrep replica 0 1.0
XMrep replica nb 0 0 sg13_hv_nmos w=2u l=4u

.options method=gear reltol=1e-4 rshunt=1e12 itl1=500
.nodeset v(nb)=0 v(fsen)=0 v(hold)={vbat} v(xmon.vsb)=0 v(xmon.vhb)=0 v(xbias.stx)=0
.tran 2n 20u 0 2n
.save v(vs) v(fsen) v(drain) i(Vrep)

.control
set wr_singlescale
set wr_vecnames
run
linearize
let i_bias = -i(Vrep)
wrdata bias.txt v(vs) v(fsen) v(drain) i_bias
quit 0
.endc
.end
