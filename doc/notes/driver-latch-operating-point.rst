Operating point with the driver's failsafe latch
================================================

The driver's failsafe copy of FSEN is a latch on VMAX. With only ``v(xdut.xdrv.cut)=0`` in its
``.nodeset``, the operating point of failsafe_low at typical failed ("Transient op failed, timestep too
small") and the run gave no figure. Giving both sides of the latch (CUT at 0 V and CUTB at VH) lets
dynamic gmin stepping converge. Every whole-circuit bench now sets both, which is also the state after
a standby with HOLD high.

The driver block bench never had a converged operating point. The transient op that ngspice falls back
to left GATE of the VH-rise case at 1.14 V instead of 1.58 V, so the gate was still charging when VH
rose. With ``rshunt=1e12``, as in the whole-circuit benches, the operating point converges.
