* pump
.subckt pump DRAIN PHI PHIB NB PB FSEN VCP GATE VSS

* limiter, stops the stages once VCP is a threshold above GATE
XML LIM GATE VCP VCP sg13_hv_pmos w=1u l=1u  ; trips near VCP - GATE = |Vtp| + 0.1 V
XMLN LIM NB VSS VSS sg13_hv_nmos w=2u l=4u  ; NB unit, sets the trip current
XMLP LIM FSEN DRAIN DRAIN sg13_hv_pmos w=0.5u l=0.5u  ; holds LIM high while FSEN is low
XCL LIM VSS cap_cmim w=14u l=14u  ; 0.33 pF slows the limiter, so fewer pump cycles are cut short

* LIM to a logic level
XMQ1 LIMS PB DRAIN DRAIN sg13_hv_pmos w=4u l=4u  ; PB unit, caps the crowbar while LIM sits mid-rail
XMQ2 LIMB LIM LIMS DRAIN sg13_hv_pmos w=1u l=0.5u  ; small switch under the PB unit
* XMQH ties LIMS to LIM while FSEN is low, so XMQ2 sees no gate drive in normal mode. Held at DRAIN
* instead, LIMS ran ahead of LIM (slowed by XCL) on a rising DRAIN and XMQ2 started the stages.
XMQH LIMS FSEN LIM DRAIN sg13_hv_pmos w=0.5u l=0.5u  ; as XMLP
XMQ3 LIMB LIM VSS VSS sg13_hv_nmos w=0.5u l=2u  ; weak, LIMB parks low with FSEN low
XMQ4 STOP LIMB DRAIN DRAIN sg13_hv_pmos w=1u l=0.5u  ; minimum inverter, drives four gates
XMQ5 STOP LIMB VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; half the PMOS

* stage drivers, NOR of phase and STOP
* STOP sits on the DRAIN side of each series pair. With the phase there instead, the middle node was
* left at DRAIN whenever STOP cut the pair, and it lagged a falling DRAIN, so XMD2B saw 3.77 V at fast_hot.
XMD1A D1A STOP DRAIN DRAIN sg13_hv_pmos w=8u l=0.5u  ; series pair, 2 pF bottom plate in about 20 ns
XMD1B D1 PHI D1A DRAIN sg13_hv_pmos w=8u l=0.5u  ; as XMD1A
XMD1C D1 PHI VSS VSS sg13_hv_nmos w=3u l=0.6u  ; pulls 2 pF down in about 10 ns, L 0.6 for a 3.6 V gate
XMD1D D1 STOP VSS VSS sg13_hv_nmos w=3u l=0.6u  ; as XMD1C
XMD2A D2A STOP DRAIN DRAIN sg13_hv_pmos w=8u l=0.5u  ; as stage 1
XMD2B D2 PHIB D2A DRAIN sg13_hv_pmos w=8u l=0.5u  ; as XMD1A
XMD2C D2 PHIB VSS VSS sg13_hv_nmos w=3u l=0.6u  ; as XMD1C
XMD2D D2 STOP VSS VSS sg13_hv_nmos w=3u l=0.6u  ; as XMD1C

* cross-coupled doubler
XCF1 T1 D1 cap_cmim w=35u l=35u  ; 2 pF flying cap, about 3 uA out at 2 MHz and DRAIN = 1.3 V
XCF2 T2 D2 cap_cmim w=35u l=35u  ; as XCF1
XMN1 DRAIN T2 T1 VSS sg13_hv_nmos w=2u l=0.6u  ; charge switch, gate swing is DRAIN, L 0.6 for 3.6 V
XMN2 DRAIN T1 T2 VSS sg13_hv_nmos w=2u l=0.6u  ; as XMN1
XMP1 VCP T2 T1 VCP sg13_hv_pmos w=4u l=0.5u  ; transfer switch into the reservoir
XMP2 VCP T1 T2 VCP sg13_hv_pmos w=4u l=0.5u  ; as XMP1
XCR VCP VSS cap_cmim w=49u l=49u  ; 4 pF reservoir
XMPD DRAIN DRAIN VCP VSS sg13_hv_nmos w=1u l=0.6u  ; precharges VCP from DRAIN before the stages run

* I_CH from VCP, two units
XMRP PREF PREF VCP VCP sg13_hv_pmos w=4u l=4u  ; PB-sized unit at VCP
XMRN PREF NB VSS VSS sg13_hv_nmos w=2u l=4u  ; NB unit
XMO1 X PREF VCP VCP sg13_hv_pmos w=4u l=4u  ; one I_B each, the pair gives about 1 uA into GATE
XMO2 X PREF VCP VCP sg13_hv_pmos w=4u l=4u  ; as XMO1

* blocking switch, gate and n-well at the higher of VCP and GATE
XMW1 VHI GATE VCP VHI sg13_hv_pmos w=1u l=0.5u  ; well switch
XMW2 VHI VCP GATE VHI sg13_hv_pmos w=1u l=0.5u  ; as XMW1
XMB GATE BG X VHI sg13_hv_pmos w=2u l=0.5u  ; 3.6 V across it with IN high, so L 0.5
XMBN BG FSEN VSS VSS sg13_hv_nmos w=1u l=0.6u  ; opens the switch in failsafe
* Once GATE passes VCP less a threshold neither well switch conducts, and GATE coupled VHI (and BG
* with it) up to 3.69 V at fast_hot. Gate capacitors to ground hold VHI within a few tens of mV.
XMCV1 VSS VHI VSS VSS sg13_hv_nmos w=2u l=4u  ; NB-unit size, about 20 fF each in inversion
XMCV2 VSS VHI VSS VSS sg13_hv_nmos w=2u l=4u  ; second half
* A long pull-up dumps its channel charge into BG as GATE or DRAIN swings, and at 10 um the
* kick lifted BG to 3.87 V at fast_hot. At 2 um the kick is small and the fight with XMBN in
* failsafe is still a few hundred nA.
XMBP BG DRAIN VHI VHI sg13_hv_pmos w=0.5u l=2u  ; pull-up, on with IN high
XMBQ BG GATE VHI VHI sg13_hv_pmos w=0.5u l=2u  ; same, on with IN low

* X hold
* In normal mode X sits between two off devices, and edges left it a fraction of a mV outside the
* rails. XMXT ties it to VCP until BG falls. Grounded instead, X was kicked to -0.3 V by that fall.
XMGN BGB BG VSS VSS sg13_hv_nmos w=0.5u l=0.6u  ; minimum, L 0.6 for a 3.6 V gate
XMGP BGB BG VHI VHI sg13_hv_pmos w=0.5u l=0.5u  ; minimum, L 0.5 for a 3.6 V gate
* XMXT is long and weak, because at 0.5 um the operating point with IN high did not converge at typical.
XMXT X BGB VCP VCP sg13_hv_pmos w=0.5u l=2u  ; off in failsafe with BGB at VHI

.ends pump
