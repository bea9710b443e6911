* bias: beta multiplier, static and kick start-up, VS detector and FSEN, all on DRAIN
.subckt bias DRAIN VS VH FSEN HOLD NB PB VSS

* core
XM1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ; NB unit reference, carries I_B
XM2 PB NB RS VSS sg13_hv_nmos w=2u l=4u m=8 ; eight units set the ratio K
XR1 RS VSS VSS rppd w=0.5u l=54u b=7 ; sets I_B through the Vgs difference
XM3 PB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; PB unit reference
XM4 NB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; unit, feeds the NB diode

* VS detector, from DRAIN
* HOLD sits at DRAIN while VS is present and drops to 0 once VS falls below about one hv threshold.
* XH3 and XH4 add four units to the VS pull-down while HOLD is high, so the release snaps over. Once
* the core runs, the PB unit XH7 adds I_B to the weak pull-up, because that pull-up shrinks as DRAIN
* falls into regulation and would otherwise let a slowly decaying VS take HOLD back. VS must then rise
* well above the trip point, far enough for five units to sink I_B, before HOLD returns.
XH1 VSB VH WEAK WEAK sg13_hv_pmos w=0.5u l=50u ; shares XS1, tens of nA with VH gone
XH2 VSB VS VSS VSS sg13_hv_nmos w=1u l=1u ; trips where it carries the weak pull-up current
XH3 VSB VS HYST VSS sg13_hv_nmos w=4u l=1u ; hysteresis, four XH2 units
XH4 HYST HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u ; switches the hysteresis units
XH7 VSB PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; PB unit, keeps HOLD released while the core runs
XH5 HOLD VSB DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u ; drives gates only
XH6 HOLD VSB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; drives gates only

* hold-off
XM5 NB HOLD VSS VSS sg13_hv_nmos w=4u l=1u ; sinks any start-up current while VS is present

* static start-up
* The weak pull-up runs only once VH has gone, so standby pays nothing for it. STX then rises and the
* follower XS5 lifts NB until the core runs and its two NB units in XS3 take STX back to ground. At
* DRAIN = 3.6 V the pull-up gives about 0.6 uA, below the 1 uA of XS3. The start-up feeds NB, not PB,
* because the drain detector reads a live PB with a dead NB as a high drain and would raise FSEN early.
* XS2 and XH1 sit in a well of their own on WEAK. With their well on DRAIN, a fast drain fall in
* normal mode at VBAT = 3.6 V and VH = 3.0 V stopped the solver with "timestep too small".
XS1 WEAK VH DRAIN DRAIN sg13_hv_pmos w=0.5u l=50u ; stacked pair, about 60 nA at DRAIN = 1.6 V, leaks little at VH = 3.0 V
XS2 STX VH WEAK WEAK sg13_hv_pmos w=0.5u l=50u ; second of the stack
XS3 STX NB VSS VSS sg13_hv_nmos w=2u l=4u m=2 ; two NB units, beat the pull-up at any DRAIN
XS4 STX HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; keeps the start-up off while VS is present
XS5 DRAIN STX NB VSS sg13_hv_nmos w=0.5u l=2u ; start-up follower into NB

* start-up kick
* KICK rests at DRAIN and only leakage restores it, so a kick keeps XM6 on until
* the core runs and XM9 parks KICK. XM7 opens the path only once VH has gone,
* because a normal-mode DRAIN edge also kicks and would lift NB past the hold-off.
* The kick speeds up a fast loss, and the static start-up covers any slower one.
* GATED floats while VH is present, and a normal-mode DRAIN fall pulled it to -1.7 V, 5.3 V under the
* gate of XM7. XM21 holds it at ground until VH has gone.
XC1 VS KICK cap_cmim w=8u l=8u ; about 0.1 pF
XC2 VH KICK cap_cmim w=8u l=8u ; about 0.1 pF
XC3 KICK VSS cap_cmim w=8u l=8u ; KICK lags a rising DRAIN
XM6 NB KICK GATED DRAIN sg13_hv_pmos w=8u l=1u ; 16 times the keeper, so a small kick starts the core
XM7 GATED VH DRAIN DRAIN sg13_hv_pmos w=2u l=12u ; series switch, long so that with VH = 3.0 V under DRAIN = 3.6 V it leaks a few nA into XM21
XM21 GATED VH VSS VSS sg13_hv_nmos w=0.5u l=4u ; holds GATED at ground while VH is present, long to limit the overlap current with XM7
XM8 KICK KICK DRAIN DRAIN sg13_hv_pmos w=1u l=2u ; keeper, conducts only below DRAIN - Vt
XM9 KICK PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; unit, parks KICK at DRAIN once running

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
XM16 HIGH HOLD VSS VSS sg13_hv_nmos w=2u l=1u ; clears FSEN while VS is present

* output buffer
XM17 HIGHB HIGH DRAIN DRAIN sg13_hv_pmos w=1u l=0.5u ; small, HIGH is a weak node
XM18 HIGHB HIGH VSS VSS sg13_hv_nmos w=1u l=0.6u ; small, HIGH is a weak node
XM19 FSEN HIGHB DRAIN DRAIN sg13_hv_pmos w=4u l=0.5u ; 0.1 pF load
XM20 FSEN HIGHB VSS VSS sg13_hv_nmos w=2u l=0.6u ; 0.1 pF load

* wire loads
Cw_nb NB VSS 3f
Cw_pb PB VSS 3f
Cw_rs RS VSS 1f
Cw_kick KICK VSS 2f
Cw_vsb VSB VSS 2f
Cw_hold HOLD VSS 3f
Cw_weak WEAK VSS 1f
Cw_stx STX VSS 2f
Cw_gated GATED VSS 1f
Cw_ref REF VSS 2f
Cw_diode DIODE VSS 1f
Cw_tap TAP VSS 1f
Cw_high HIGH VSS 2f
Cw_highb HIGHB VSS 1f
Cw_fsen FSEN VSS 3f
.ends
