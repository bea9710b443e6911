* driver: gate driver on VH with a well-switched pull-up and a handover pull-down
.subckt driver A AB GATE FSEN HOLD VH VSS

* VMAX, the higher of VH and GATE
* XMA is gated by GATE rather than by a VH-present signal, so that it can never pass charge
* from VMAX into a dead VH. XMC holds VMAX at VH while the pull-up is on, and the reservoir
* carries the pre-driver through the turn-off edge while both are off.
XMA VMAX GATE VH VMAX sg13_hv_pmos w=2u l=0.5u ; recharges VMAX while GATE is low
XMB VMAX VH GATE VMAX sg13_hv_pmos w=1u l=0.5u ; wells and leakage only
XMC VMAX PG VH VMAX sg13_hv_pmos w=1u l=0.5u ; stops GATE edges coupling VMAX above VH
XCV VMAX VSS cap_cmim w=17u l=17u ; 0.5 pF, limits the droop on the turn-off edge

* K follows GATE while VH is absent
XMK1 K VH GATE VMAX sg13_hv_pmos w=0.5u l=0.5u ; drives gates only
XMK2 K VH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; drives gates only

* failsafe copy on VMAX
* CUT is FSEN moved to VMAX and kept until HOLD returns. FSEN and HOLD sit at DRAIN level, which is
* only 1.3 V in regulation, so they flip the latch against weak long pull-ups. With the switch on
* in normal mode HOLD is near 0.3 V, and the latch then keeps its cleared state by itself.
XCP1 CUT CUTB VMAX VMAX sg13_hv_pmos w=0.5u l=4u ; weak, HOLD at 1.3 V must win against it
XCN1 CUT CUTB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; latch
XCP2 CUTB CUT VMAX VMAX sg13_hv_pmos w=0.5u l=4u ; weak, FSEN must win against it
XCN2 CUTB CUT VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; latch
XLS CUTB FSEN VSS VSS sg13_hv_nmos w=2u l=0.6u ; sets the cut
XLR CUT HOLD VSS VSS sg13_hv_nmos w=4u l=0.6u ; clears it once both supplies are back

* The cuts act on CUTD, which falls only once CUT is nearly at ground. When both supplies came back
* with IN high, a half-cleared CUT let the pull-up turn the switch on, DRAIN fell to 0.23 V, HOLD was
* left at 0.7 V, too low to finish the clear, and the latch drifted back into the cut.
XCI1 CUTI CUT VMAX VMAX sg13_hv_pmos w=0.5u l=4u ; weak, so CUTI rises only with CUT near ground
XCI2 CUTI CUT VSS VSS sg13_hv_nmos w=2u l=0.6u ; strong, pulls CUTI low from about one threshold
XCD1 CUTD CUTI VMAX VMAX sg13_hv_pmos w=2u l=0.5u ; holds the four cut gates against their channels' charge
XCD2 CUTD CUTI VSS VSS sg13_hv_nmos w=2u l=0.6u ; holds the four cut gates against their channels' charge

* pull-down path
* The series cuts sit on the output side. On the supply side the pre-driver's channel fell with ND
* as the cut opened, and its gate pulled the floating A 60 mV below ground at fast_hot.
XD1P NDS A VH VH sg13_hv_pmos w=2u l=0.5u ; taper about 4 to the pull-down
XD0P ND CUTD NDS VH sg13_hv_pmos w=4u l=0.5u ; series cut, twice XD1P
XD1N ND A VSS VSS sg13_hv_nmos w=1u l=0.6u ; taper about 4 to the pull-down
XDC ND K VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; holds the pull-down off without VH
XDF ND CUTD VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds it off in failsafe
XPD GATE ND VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 ; 10 pF fall near 10 ns at every corner

* pull-up path
XU1P XS AB VH VH sg13_hv_pmos w=1u l=0.5u ; taper about 4 to the pre-driver
XU0P X CUTD XS VH sg13_hv_pmos w=2u l=0.5u ; series cut, twice XU1P
XU1N X AB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; taper about 4 to the pre-driver
XUC X K VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; holds X low without VH
XUF X CUTD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; holds X low in failsafe, so PG sits at VMAX

* The last pre-driver runs from VMAX, so with VH absent the pull-up gate sits at GATE and
* the pull-up cannot conduct from GATE into VH.
XU2P PG X VMAX VMAX sg13_hv_pmos w=3u l=0.5u ; taper about 4 to the pull-up
XU2N PG X VSS VSS sg13_hv_nmos w=1.5u l=0.6u ; taper about 4 to the pull-up
XPG PG VH GATE VMAX sg13_hv_pmos w=4u l=0.5u ; keeps PG up with GATE while the pump lifts it
XPU GATE PG VH VMAX sg13_hv_pmos w=10u l=0.5u ng=2 ; 10 pF rise below 30 ns, small to limit its leak into a dead VH

* handover pull-down
* GATE follows a collapsing VH down to about 0.9 V through the pull-up, which is too little
* to drive a pull-down. We store charge from the last high GATE on STORE and switch it onto
* HG once VH is gone. XMT is kept weak so that XH3 cannot drain STORE while VH falls.
XMS STORE STORE GATE STORE sg13_hv_pmos w=0.5u l=0.5u ; peak detector, never feeds GATE back
XCS STORE VSS cap_cmim w=24u l=24u ; 1 pF, keeps the VH fall's kick through XMT's gate near 0.07 V
XMT TAP VH STORE STORE sg13_hv_pmos w=0.5u l=10u ; weak, HG rises in about 0.3 us
XH1 HG FSEN TAP STORE sg13_hv_pmos w=0.5u l=2u ; cut by FSEN
XH2 HG FSEN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; releases the handover on FSEN
XH3 HG VH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; off while VH is present
XHD GATE HG VSS VSS sg13_hv_nmos w=4u l=0.6u ; 10 pF from 1 V to 0.1 V in well under 1 us

* The falling GATE drags PG and K below ground, and the pull-up would then leak into VH once
* the pump lifts GATE again. Both are tied to ground while the handover is on.
XPR PG HG VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; reset only
XKR K HG VSS VSS sg13_hv_nmos w=0.5u l=0.6u ; reset only

* wire loads
Cw_vmax VMAX VSS 5f
Cw_k K VSS 3f
Cw_nd ND VSS 3f
Cw_x X VSS 2f
Cw_pg PG VSS 3f
Cw_hg HG VSS 3f
Cw_store STORE VSS 2f
Cw_tap TAP VSS 1f
Cw_cut CUT VSS 3f
Cw_cutb CUTB VSS 2f
Cw_cuti CUTI VSS 1f
Cw_cutd CUTD VSS 3f
Cw_nds NDS VSS 1f
Cw_xs XS VSS 1f

.ends driver
