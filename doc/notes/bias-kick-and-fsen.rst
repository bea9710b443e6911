Bias: normal-mode kick and early FSEN
=====================================

Two failures of the bias block bench changed the design. The figures are from that bench on the
schematic, at typical.

A drain edge in normal mode (the switch turning off, DRAIN from 0.3 V to VBAT in 30 ns, VS present)
lifted NB to about 2 V through the start-up PMOS, past the VS hold-off. The DRAIN-rise kick cannot tell
normal mode from failsafe by itself. A PMOS with its gate on VH now sits in series with the start-up
PMOS, and NB stays below 4 mV on the same edge.

FSEN rose early while DRAIN ramped up after the handover (about 1.64 V against a static rise point
of 1.88 V). The PB load gates drag PB along with a fast DRAIN, so PB mirrors starve, and the first
detector defaulted to "drain high", which the hysteresis then latched. The detector was turned round:
its output is pulled up only through a PB mirror and a PMOS on a PTAT reference, and pulled down by an
NB mirror, so a starved PB reads as "drain low". FSEN now rises at 1.92 V on that ramp.

A smaller one: the first core resistor gave 1.57 uA, because the unit NMOS at 0.5 uA is in moderate
inversion, not weak. The resistor went from 4 to 8 segments of 0.5 um by 54 um.
