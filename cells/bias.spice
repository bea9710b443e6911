* bias: beta multiplier, start-up, hold-off and FSEN, all on DRAIN
.subckt bias DRAIN FSEN HOLD NB PB VSS

* core
XM1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ; NB unit reference, carries I_B
XM2 PB NB RS VSS sg13_hv_nmos w=2u l=4u m=8 ; eight units set the ratio K
XR1 RS VSS VSS rppd w=0.5u l=54u b=7 ; sets I_B through the Vgs difference
XM3 PB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; PB unit reference
XM4 NB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; unit, feeds the NB diode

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
Cw_stx STX VSS 2f
Cw_su SU VSS 1f
Cw_ref REF VSS 2f
Cw_diode DIODE VSS 1f
Cw_tap TAP VSS 1f
Cw_high HIGH VSS 2f
Cw_highb HIGHB VSS 1f
Cw_fsen FSEN VSS 3f
.ends
