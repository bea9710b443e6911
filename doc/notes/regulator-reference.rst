Regulator: reference and sink range
===================================

All figures here are from the regulator block bench on the schematic, while designing.

The plan put V_REG at a fixed ratio of a Vgs plus PTAT reference near 1.15 V. At the unit current the
hv NMOS Vgs falls only about 0.42 mV/K, so Vgs plus an I_B x R drop is flat near 0.82 V, not 1.15 V.
The reference stays at its flat point, and an rppd divider halves DRAIN (V_REG about 1.95 x VREF).

The divider first drew 693 nA from DRAIN in standby. An hv PMOS at its top, gated from the local bias,
now cuts it while the bias is off.

I_DIS reached only 1.73 x I_CH at first, because the tail units sat at 0.11 V and left saturation. A
wider pair (40 um by 1 um) with less degeneration lifted the tail node. The remaining shortfall (1.79 to
1.85 x I_CH) comes from the hv unit's output conductance and is not fixed.
