* supply_monitor: VS and VH detectors and HOLD, on DRAIN
.subckt supply_monitor DRAIN VS VH NB PB HOLD VSS

* VS detector
* The pull-up runs through the long diode XV1, so it stays near the same few nanoamps over corners and
* drops by about half while VS is present. Only small devices are gated by VS on the side of VSB, and
* the diode XV8 keeps the channel charge of the long input NMOS off VSB, because a VS edge would
* otherwise pull VSB below ground and put more than 3.7 V across the devices on DRAIN.
XV1 DRAIN VE VE DRAIN sg13_hv_pmos w=0.5u l=400u ; diode, sets the pull-up in strong inversion
XV3 VSB VS VE DRAIN sg13_hv_pmos w=0.5u l=2u ; small, little coupling from VS
XV8 VSB VSB VP VSS sg13_hv_nmos w=0.5u l=2u ; diode, takes the input channel charge off VSB
XV4 VP VS VSS VSS sg13_hv_nmos w=0.3u l=15u ; trips near 0.6 V, where its Vgs moves little over corners; narrow, so a VS edge moves little channel charge
XV5 VP VS VSH VSS sg13_hv_nmos w=0.3u l=45u ; hysteresis, a third of XV4
XV7 VSH HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; switches the hysteresis
XV6 VSB PB DRAIN DRAIN sg13_hv_pmos w=0.5u l=160u ; about I_B/320 while the core runs, holds VSB as DRAIN falls

* VH detector
* In standby VH must carry the pull-down of VHB through XW2 and two diodes, and XW1 from DRAIN, gated
* by VH, takes VHB up once VH is about one volt under DRAIN. VHB cannot fall below the diode drops, so
* the NOR reads it against VN1 rather than ground. Once HOLD falls, XW5 takes that stack off VHB and
* XW11 decides instead, with its gate one diode under VH, so that the return level does not depend on
* DRAIN. XW11 must stay weaker than the standby path at the VH where that let go, or the two would pass
* HOLD back and forth while VH decays.
XW1 VHB VH DRAIN DRAIN sg13_hv_pmos w=0.5u l=35u ; pull-up once VH has fallen
XC1 VHB VSS cap_cmim w=8u l=8u ; about 0.1 pF, holds VHB against the channel charge of XW1 on a VH edge, and the solver needs it on the VH return at fast_hot
XW5 VHB HOLD VX VSS sg13_hv_nmos w=0.5u l=0.6u ; standby path only while HOLD is high
XW2 VX VH VN1 VSS sg13_hv_nmos w=0.5u l=2u ; small, little coupling from VH
XW3 VN1 VN1 VN2 VSS sg13_hv_nmos w=0.5u l=3u ; diode
XW4 VN2 VN2 VSS VSS sg13_hv_nmos w=0.5u l=3u ; diode
XW14 VN1 HOLDB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; empties VN1 once HOLD falls, the diodes alone leave it near 1 V when cold
XW6 VHB PB DRAIN DRAIN sg13_hv_pmos w=0.5u l=10u ; about I_B/20 while the core runs
XW9 VH VH VG VSS sg13_hv_nmos w=0.5u l=10u ; diode, near its zero temperature coefficient at I_B/2
XW10 VG NB VSS VSS sg13_hv_nmos w=2u l=8u ; half an NB unit, draws I_B/2 from VH only while the core runs
XW13 VG VG VH VSS sg13_hv_nmos w=0.5u l=10u ; diode back into VH, VG floats while the core is off
XW11 VHB VG VR VSS sg13_hv_nmos w=0.5u l=100u ; return comparator, weak against XW6
XW12 VR NB VSS VSS sg13_hv_nmos w=2u l=4u ; NB unit, enables XW11 while the core runs

* HOLD = VS present and VH present
XL3 NOR1 VSB DRAIN DRAIN sg13_hv_pmos w=0.5u l=5u ; weak, VSB reaches only a diode under DRAIN until the core runs
XL4 HOLD VHB NOR1 DRAIN sg13_hv_pmos w=0.5u l=5u ; weak, matches XL3
XL5 HOLD VSB VSS VSS sg13_hv_nmos w=0.5u l=20u ; long, VSB rests a diode drop above ground
XL6 HOLD VHB VN1 VSS sg13_hv_nmos w=0.5u l=0.6u ; reads VHB against the stack
* HOLD's weak pull-ups lag a fast normal-mode DRAIN rise, so the start-up switch XS1 in the bias opened
* for a moment and its long source pulled STX 0.45 V below ground. The capacitor takes HOLD along.
XC2 HOLD DRAIN cap_cmim w=10u l=10u ; 0.15 pF, about four times the rest of HOLD
XL7 HOLDB HOLD DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u ; drives gates only
XL8 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; drives gates only

* wire loads
Cw_ve VE VSS 2f
Cw_vp VP VSS 1f
Cw_vsh VSH VSS 1f
Cw_vsb VSB VSS 2f
Cw_vhb VHB VSS 2f
Cw_vx VX VSS 1f
Cw_vn1 VN1 VSS 1f
Cw_vn2 VN2 VSS 1f
Cw_vg VG VSS 2f
Cw_vr VR VSS 1f
Cw_nor1 NOR1 VSS 1f
Cw_holdb HOLDB VSS 1f
Cw_hold HOLD VSS 4f
.ends supply_monitor
