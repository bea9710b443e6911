Driver: STORE pulled below ground by the falling VH
===================================================

STORE is the n-well of the handover's PMOS and holds the peak of the last high GATE. With IN low it
rests at 0 V, and when VH falls 3.3 V in 1 us the gate of XMT, which sits over STORE's well, pulls it
down through about 20 fF against the 0.17 pF of XCS. In failsafe_low at typical (schematic driver,
extracted core) STORE reached -0.36 V at 6 us, below the -0.3 V allowed for an n-well, and it would
reach about -0.4 V with VH at 3.6 V.

Fix: XCS is now 24 um by 24 um, about 1 pF. A first step to 0.5 pF still left STORE near -0.09 V at
7.8 us in failsafe_low at fast_hot, where FSEN at the 3.6 V drain then put 3.69 V across the gate and
well of XH1, just inside 3.7 V. With 1 pF the same run reads 3.67 V there (STORE at -0.07 V), and
failsafe_low at slow_cold reads 3.05 V with DRAIN at 3.0 V. FSEN then follows the drain down into
regulation, so the figure over the last 10 us is far lower. The gate charges the larger store through
XMS as it rises in failsafe, which adds about 0.7 pC to the 17 pC of the gate, and failsafe_low turned
on at 20.4 us at slow_cold against 19.7 us before, and at 11.2 us at fast_hot against 11.0 us with
0.5 pF (schematic driver, extracted core). The handover in the driver block bench
still pulls GATE below 0.7 V within about 0.3 us of VH crossing 50%.
