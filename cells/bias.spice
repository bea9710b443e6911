* bias: beta multiplier, start-up, VS and VH detectors and FSEN, all on DRAIN
.subckt bias DRAIN VS VH FSEN HOLD NB PB VSS

* core
XM1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ; NB unit reference, carries I_B
XM2 PB NB RS VSS sg13_hv_nmos w=2u l=4u m=8 ; eight units set the ratio K
XR1 RS VSS VSS rppd w=0.5u l=54u b=7 ; sets I_B through the Vgs difference
XM3 PB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; PB unit reference
XM4 NB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; unit, feeds the NB diode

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
* HOLD's weak pull-ups lag a fast normal-mode DRAIN rise, so the start-up switch XS1 opened
* for a moment and its long source pulled STX 0.45 V below ground. The capacitor takes HOLD along.
XC2 HOLD DRAIN cap_cmim w=10u l=10u ; 0.15 pF, about four times the rest of HOLD
XL7 HOLDB HOLD DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u ; drives gates only
XL8 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; drives gates only

* hold-off
XM5 NB HOLD VSS VSS sg13_hv_nmos w=4u l=1u ; sinks any start-up current while HOLD is high

* static start-up
* With HOLD low, XS1 and XS2 lift STX and the follower XS5 lifts NB until the core runs and the four
* NB units in XS3 take STX back to ground. XS2 gives about 1 uA at DRAIN = 3.6 V and 0.1 uA in
* regulation. The start-up feeds NB, not PB, because the drain detector reads a live PB with a dead NB
* as a high drain and would raise FSEN early.
XS1 SU HOLD DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u ; switch, small so that a HOLD edge couples little into STX
XS2 STX VSS SU DRAIN sg13_hv_pmos w=0.5u l=50u ; sets the start-up current
XS3 STX NB VSS VSS sg13_hv_nmos w=2u l=4u m=4 ; four NB units, beat XS2 at any DRAIN
XS4 STX HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; keeps the start-up off while HOLD is high
XS5 DRAIN STX NB VSS sg13_hv_nmos w=0.5u l=2u ; start-up follower into NB

* drain level detector
* HIGH rises once DRAIN exceeds REF plus one Vsg, about 1.8 V. With FSEN high, XM12
* shorts the diode, REF drops by one Vgs and the trip point falls to about 1.1 V.
* HIGH needs PB current to rise and NB current to fall, because PB starves while a
* fast DRAIN ramp drags the PB loads along and NB is then the stronger line.
XM10 REF PB DRAIN DRAIN sg13_hv_pmos w=4u l=8u ; about I_B/2
XR2 REF DIODE VSS rppd w=0.5u l=50u b=64 ; PTAT drop, offsets the Vgs slope
XM11 DIODE DIODE VSS VSS sg13_hv_nmos w=4u l=4u ; sets the hysteresis
XM12 DIODE FSEN VSS VSS sg13_hv_nmos w=2u l=1u ; hysteresis switch
XM13 TAP PB DRAIN DRAIN sg13_hv_pmos w=4u l=8u ; about I_B/2, twice the sink below
XM14 HIGH REF TAP DRAIN sg13_hv_pmos w=4u l=4u ; unit size for a Vsg that tracks PB
XM15 HIGH NB VSS VSS sg13_hv_nmos w=1u l=8u ; about I_B/4
XM16 HIGH HOLD VSS VSS sg13_hv_nmos w=2u l=1u ; clears FSEN while both supplies are present
XC3 HIGH VSS cap_cmim w=6u l=6u ; 50 fF, holds the weak HIGH against the channel charge of XM15 and XM16

* output buffer
XM17 HIGHB HIGH DRAIN DRAIN sg13_hv_pmos w=1u l=0.5u ; small, HIGH is a weak node
XM18 HIGHB HIGH VSS VSS sg13_hv_nmos w=1u l=0.6u ; small, HIGH is a weak node
XM19 FSEN HIGHB DRAIN DRAIN sg13_hv_pmos w=4u l=0.5u ; 0.1 pF load
XM20 FSEN HIGHB VSS VSS sg13_hv_nmos w=2u l=0.6u ; 0.1 pF load

* wire loads
Cw_nb NB VSS 3f
Cw_pb PB VSS 3f
Cw_rs RS VSS 1f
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
Cw_stx STX VSS 2f
Cw_su SU VSS 1f
Cw_ref REF VSS 2f
Cw_diode DIODE VSS 1f
Cw_tap TAP VSS 1f
Cw_high HIGH VSS 2f
Cw_highb HIGHB VSS 1f
Cw_fsen FSEN VSS 3f
.ends
