* level_shifter
.subckt level_shifter IN A AB VS VH VSS

* input inverter on VS
XMN0 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; lv, sees VS only
XMP0 INB IN VS VS sg13_lv_pmos w=1u l=0.13u  ; lv, twice the NMOS for a centred trip

* cross-coupled pair on VH
XMN1 AB IN VSS VSS sg13_hv_nmos w=8u l=0.45u  ; short and wide: about 0.25 V overdrive at slow_cold
XMN2 A INB VSS VSS sg13_hv_nmos w=8u l=0.45u  ; same as XMN1
XMP1 AB A VH VH sg13_hv_pmos w=0.6u l=0.5u  ; weak, XMN1 must win at VS = 1.08 V; L for 3.6 V
XMP2 A AB VH VH sg13_hv_pmos w=0.6u l=0.5u  ; same as XMP1

* IN edges couple through the input gates and pulled A and AB 0.3 V below ground, 3.9 V under VH
XCA A VSS cap_cmim w=10u l=10u  ; about 0.15 pF, many times the input overlap
XCAB AB VSS cap_cmim w=10u l=10u  ; same as XCA

* wiring
Cw_inb INB VSS 2f
Cw_a A VSS 3f
Cw_ab AB VSS 3f
.ends level_shifter
