* ring
.subckt ring DRAIN NB PB FSEN PHI PHIB VSS

* five current-starved stages
XMS1P SP1 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=2  ; two PB units, 2 x I_B sets the slew
XMI1P N2 N1 SP1 DRAIN sg13_hv_pmos w=1u l=0.5u  ; small switch, adds little to the node
XMI1N N2 N1 SN1 VSS sg13_hv_nmos w=0.5u l=0.6u  ; small switch, L 0.6 since its gate reaches DRAIN = 3.6 V
XMS1N SN1 NB VSS VSS sg13_hv_nmos w=2u l=4u m=2  ; two NB units
XC1 N2 VSS cap_cmim w=6u l=6u  ; 60 fF timing cap, about 2 MHz at DRAIN = 1.6 V

XMS2P SP2 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=2  ; as stage 1
XMI2P N3 N2 SP2 DRAIN sg13_hv_pmos w=1u l=0.5u  ; as stage 1
XMI2N N3 N2 SN2 VSS sg13_hv_nmos w=0.5u l=0.6u  ; as stage 1
XMS2N SN2 NB VSS VSS sg13_hv_nmos w=2u l=4u m=2  ; as stage 1
XC2 N3 VSS cap_cmim w=6u l=6u  ; as stage 1

XMS3P SP3 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=2  ; as stage 1
XMI3P N4 N3 SP3 DRAIN sg13_hv_pmos w=1u l=0.5u  ; as stage 1
XMI3N N4 N3 SN3 VSS sg13_hv_nmos w=0.5u l=0.6u  ; as stage 1
XMS3N SN3 NB VSS VSS sg13_hv_nmos w=2u l=4u m=2  ; as stage 1
XC3 N4 VSS cap_cmim w=6u l=6u  ; as stage 1

XMS4P SP4 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=2  ; as stage 1
XMI4P N5 N4 SP4 DRAIN sg13_hv_pmos w=1u l=0.5u  ; as stage 1
XMI4N N5 N4 SN4 VSS sg13_hv_nmos w=0.5u l=0.6u  ; as stage 1
XMS4N SN4 NB VSS VSS sg13_hv_nmos w=2u l=4u m=2  ; as stage 1
XC4 N5 VSS cap_cmim w=6u l=6u  ; as stage 1

XMS5P SP5 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=2  ; as stage 1
XMI5P N1 N5 SP5 DRAIN sg13_hv_pmos w=1u l=0.5u  ; as stage 1
XMI5N N1 N5 SN5 VSS sg13_hv_nmos w=0.5u l=0.6u  ; as stage 1
XMS5N SN5 NB VSS VSS sg13_hv_nmos w=2u l=4u m=2  ; as stage 1
XC5 N1 VSS cap_cmim w=6u l=6u  ; as stage 1

* parking while FSEN is low
XMH0 FSENB FSEN DRAIN DRAIN sg13_hv_pmos w=0.5u l=1u  ; FSEN inverter, static
XMH1 FSENB FSEN VSS VSS sg13_hv_nmos w=0.5u l=1u  ; static, minimum size
XMH2 N1 FSENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; parks the ring low, every node, so none floats
XMH2a N2 FSENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; as XMH2
XMH2b N3 FSENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; as XMH2
XMH2c N4 FSENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; as XMH2
XMH2d N5 FSENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; as XMH2
XMH3 B1 FSEN DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u  ; parks the buffer, so PHI sits low

* phase buffers
XMB1P SB1 PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u m=4  ; four units limit the crowbar on slow N1 edges
XMB1I B1 N1 SB1 DRAIN sg13_hv_pmos w=1u l=0.5u  ; small switch, the starve units limit it
XMB1J B1 N1 SBN1 VSS sg13_hv_nmos w=0.5u l=0.6u  ; small switch
XMB1N SBN1 NB VSS VSS sg13_hv_nmos w=2u l=4u m=4  ; four NB units
XMB2P PHI B1 DRAIN DRAIN sg13_hv_pmos w=2u l=0.5u  ; drives the pump's gate loads
XMB2N PHI B1 VSS VSS sg13_hv_nmos w=1u l=0.6u  ; half the PMOS
XMB3P PHIB PHI DRAIN DRAIN sg13_hv_pmos w=2u l=0.5u  ; complement
XMB3N PHIB PHI VSS VSS sg13_hv_nmos w=1u l=0.6u  ; half the PMOS
.ends ring
