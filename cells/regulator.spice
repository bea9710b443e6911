* regulator: drain sense, gate discharge and loop compensation
.subckt regulator DRAIN NB GATE PGND VSS

* local pbias from one NB unit
XMN1 pbias NB VSS VSS sg13_hv_nmos w=2u l=4u ; mirror unit
XMP1 pbias pbias DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; mirror unit
XMP2 vref pbias DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; mirror unit, I_B into the reference

* reference, Vgs plus PTAT drop
* With the hv NMOS at the PTAT unit current the sum is flat near 0.82 V, not 1.15 V, so V_REG is
* set at twice the reference by the divider below.
XRR vref vref_diode VSS rppd w=0.5u l=450u ; same width as the bias resistor, so I_B x R tracks
XMR vref_diode vref_diode VSS VSS sg13_hv_nmos w=4u l=8u ; unit density, 4x area for matching
XCR vref VSS cap_cmim w=10u l=10u ; holds vref against pair kickback

* drain divider, 2:1, cut with the bias so that normal mode draws no current
XMS divider_top pbias DRAIN DRAIN sg13_hv_pmos w=40u l=1u ; 40x the unit's W/L, a few tenths of a mV at 0.3 uA
XRD1 divider_top sense_upper VSS rppd w=0.5u l=250u b=9 ; about 0.3 uA at regulation
XRD2 sense_upper sense VSS rppd w=0.5u l=250u b=9 ; same segment as XRD1
XRD3 sense sense_lower VSS rppd w=0.5u l=250u b=9 ; same segment as XRD1
XRD4 sense_lower VSS VSS rppd w=0.5u l=270u b=9 ; ratio trim, sets V_REG at 1.60 V
XCD1 divider_top sense cap_cmim w=25u l=25u ; bypass, keeps the sense pole off the loop
XCD2 sense VSS cap_cmim w=25u l=25u ; matches XCD1 so the divider stays 2:1 at all frequencies

* steering pair, GATE side is I_DIS
XMA GATE vref source_a VSS sg13_hv_nmos w=40u l=1u ; deep weak inversion for tail headroom, sees GATE
XMB DRAIN sense source_b VSS sg13_hv_nmos w=40u l=1u ; matched to XMA
XRA source_a tail VSS rppd w=0.5u l=20u ; degeneration sets the 0.4 V transition
XRB source_b tail VSS rppd w=0.5u l=20u ; matched to XRA

* tail, four NB units
XMT1 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT2 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT3 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT4 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit

* compensation
XCC GATE PGND cap_cmim w=69u l=69u ; C_COMP, about 8 pF

* wire loads
Cw_pbias pbias VSS 2f
Cw_vref vref VSS 2f
Cw_sense sense VSS 3f
Cw_divider_top divider_top VSS 2f
Cw_tail tail VSS 2f
Cw_source_a source_a VSS 1f
Cw_source_b source_b VSS 1f
.ends
