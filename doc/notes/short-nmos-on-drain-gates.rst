Short NMOS on gates that reach 3.6 V
====================================

A review of the first whole circuit found 19 hv NMOS in the ring and the pump at L = 0.5 um whose gates
can reach DRAIN, which is 3.6 V at fast_hot before the switch turns on, or FSENB, which sits at DRAIN in
standby. The kit's 3.3 V rating holds above 3.3 V of gate-source voltage only for L of at least 0.6 um.

Cause: the ring and pump were sized for the regulated drain near 1.6 V, and the start with DRAIN at VBAT
and the standby levels were not checked device by device.

Fix: every hv NMOS in the ring and the pump now has L = 0.6 um. In the ring-and-pump block bench at
DRAIN = 1.6 V the ring moved from 2.04 to 2.02 MHz at typical and I_CH stayed at 1.02 uA (schematic).
