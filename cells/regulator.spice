* regulator: drain sense, gate discharge and loop compensation
.subckt regulator DRAIN NB GATE PGND VSS

* local pbias from one NB unit
XMN1 pbias NB VSS VSS sg13_hv_nmos w=2u l=4u ; mirror unit
XMP1 pbias pbias DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; mirror unit
XMP2 vref pbias DRAIN DRAIN sg13_hv_pmos w=4u l=4u ; mirror unit, I_B into the reference

* reference, Vgs plus PTAT drop
* With the hv NMOS at the PTAT unit current the sum is flat near 0.82 V, not 1.15 V, so V_REG is
* set at twice the reference by the divider below.
* Every rppd segment adds two heads of about 70 ohm, so a resistor split into n straight segments
* has each segment a little shorter than 1/n of the original length.
XRR1 vref vref_mid VSS rppd w=0.5u l=224.86u ; same width as the bias resistor, so I_B x R tracks, two segments of l=450u
XRR2 vref_mid vref_diode VSS rppd w=0.5u l=224.86u ; segment of XRR
XMR vref_diode vref_diode VSS VSS sg13_hv_nmos w=4u l=8u ; unit density, 4x area for matching
XCR vref VSS cap_cmim w=10u l=10u ; holds vref against pair kickback

* drain divider, 2:1, cut with the bias so that normal mode draws no current
XMS divider_top pbias DRAIN DRAIN sg13_hv_pmos w=40u l=1u ; 40x the unit's W/L, a few tenths of a mV at 0.3 uA
XRD1_1 divider_top d1_1 VSS rppd w=0.5u l=250.41u ; ten straight segments replace the bent l=250u b=9 resistor, about 0.3 uA at regulation
XRD1_2 d1_1 d1_2 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_3 d1_2 d1_3 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_4 d1_3 d1_4 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_5 d1_4 d1_5 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_6 d1_5 d1_6 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_7 d1_6 d1_7 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_8 d1_7 d1_8 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_9 d1_8 d1_9 VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD1_10 d1_9 sense_upper VSS rppd w=0.5u l=250.41u ; segment of XRD1
XRD2_1 sense_upper d2_1 VSS rppd w=0.5u l=250.41u ; same segments as XRD1
XRD2_2 d2_1 d2_2 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_3 d2_2 d2_3 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_4 d2_3 d2_4 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_5 d2_4 d2_5 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_6 d2_5 d2_6 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_7 d2_6 d2_7 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_8 d2_7 d2_8 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_9 d2_8 d2_9 VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD2_10 d2_9 sense VSS rppd w=0.5u l=250.41u ; segment of XRD2
XRD3_1 sense d3_1 VSS rppd w=0.5u l=250.41u ; same segments as XRD1
XRD3_2 d3_1 d3_2 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_3 d3_2 d3_3 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_4 d3_3 d3_4 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_5 d3_4 d3_5 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_6 d3_5 d3_6 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_7 d3_6 d3_7 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_8 d3_7 d3_8 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_9 d3_8 d3_9 VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD3_10 d3_9 sense_lower VSS rppd w=0.5u l=250.41u ; segment of XRD3
XRD4_1 sense_lower d4_1 VSS rppd w=0.5u l=270.41u ; ratio trim, replaces l=270u b=9 and sets V_REG at 1.60 V
XRD4_2 d4_1 d4_2 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_3 d4_2 d4_3 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_4 d4_3 d4_4 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_5 d4_4 d4_5 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_6 d4_5 d4_6 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_7 d4_6 d4_7 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_8 d4_7 d4_8 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_9 d4_8 d4_9 VSS rppd w=0.5u l=270.41u ; segment of XRD4
XRD4_10 d4_9 VSS VSS rppd w=0.5u l=270.41u ; segment of XRD4
XCD1 divider_top sense cap_cmim w=25u l=25u ; bypass, keeps the sense pole off the loop
XCD2 sense VSS cap_cmim w=25u l=25u ; matches XCD1 so the divider stays 2:1 at all frequencies

* steering pair, GATE side is I_DIS
* Each side is four 10 um units, drawn D A B B A A B B A D with a shorted dummy at each end.
XMA1 GATE vref source_a VSS sg13_hv_nmos w=10u l=1u ; deep weak inversion for tail headroom, sees GATE
XMA2 GATE vref source_a VSS sg13_hv_nmos w=10u l=1u ; unit of XMA
XMA3 GATE vref source_a VSS sg13_hv_nmos w=10u l=1u ; unit of XMA
XMA4 GATE vref source_a VSS sg13_hv_nmos w=10u l=1u ; unit of XMA
XMB1 DRAIN sense source_b VSS sg13_hv_nmos w=10u l=1u ; matched to XMA
XMB2 DRAIN sense source_b VSS sg13_hv_nmos w=10u l=1u ; unit of XMB
XMB3 DRAIN sense source_b VSS sg13_hv_nmos w=10u l=1u ; unit of XMB
XMB4 DRAIN sense source_b VSS sg13_hv_nmos w=10u l=1u ; unit of XMB
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; end dummy
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ; end dummy
XRA1 source_a ra_mid VSS rppd w=0.5u l=9.86u ; degeneration sets the 0.4 V transition, two segments of l=20u
XRA2 ra_mid tail VSS rppd w=0.5u l=9.86u ; segment of XRA
XRB1 source_b rb_mid VSS rppd w=0.5u l=9.86u ; matched to XRA, drawn A B B A
XRB2 rb_mid tail VSS rppd w=0.5u l=9.86u ; segment of XRB

* tail, four NB units
XMT1 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT2 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT3 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit
XMT4 tail NB VSS VSS sg13_hv_nmos w=2u l=4u ; tail unit

* compensation
XCC1 GATE PGND cap_cmim w=60u l=60u ; C_COMP half, 10.8 pF in all keeps the loop below a fifth of the ring frequency at slow_cold
XCC2 GATE PGND cap_cmim w=60u l=60u ; C_COMP half, a single MIM may not exceed 5625 um2
.ends
