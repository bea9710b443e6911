* switch
.subckt switch DRAIN GATE PGND VSS
XM1 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit 30u/0.6u, ten give 300u for R_on under 10 ohm at 3.0 V
XM2 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM3 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM4 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM5 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM6 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM7 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM8 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM9 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit
XM10 DRAIN GATE PGND VSS sg13_hv_nmos w=30u l=0.6u ng=6  ; unit

* wiring
Cw_gate GATE VSS 20f  ; gate bus over the array
Cw_drain DRAIN VSS 30f  ; drain bus to the pad
.ends switch
