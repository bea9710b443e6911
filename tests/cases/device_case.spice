* device check case: an hv NMOS one level down, two lv PMOS on their own n-wells at the top
.subckt stage IN OUT VSS
XN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u
Cw OUT VSS 1f
.ends stage

.subckt case A B C VDD W VSS
X1 A MID VSS stage
XP B C VDD VDD sg13_lv_pmos w=1u
+ l=0.13u
XQ B C W W sg13_lv_pmos w=1u l=0.13u
XR MID VSS VSS rppd w=0.5u l=10u
.ends case
