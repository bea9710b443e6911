VS detector cycled at fast_hot in a slow supply loss
====================================================

The first VS detector compared VS with a weak pull-up from DRAIN alone. In ``slow_loss`` at fast_hot
(schematic ring and bias, extracted core) HOLD let go at VS = 0.42 V and the switch turned on, but as
DRAIN fell into regulation the pull-up current fell by about ten times, the input NMOS on VS won again,
and HOLD came back. FSEN was cleared, the driver's pull-down emptied the gate and DRAIN went back to
3.6 V. The failsafe then cycled with a period of about 12 us, and the settled drain read 1.38 to
3.60 V.

Cause: the trip point followed DRAIN, and the hysteresis of four extra input units was smaller than
that swing.

Fix: a PB unit now adds I_B to the pull-up of VSB once the core runs. A decaying VS then cannot take
HOLD back, and VS must rise far enough for the five input units to sink I_B before the hold-off
returns.

Two traps met on the way, both in the solver rather than the circuit:

* A 0.5 um by 100 um sg13_hv_pmos stopped the standby bench with "timestep too small" at the
  switching edge with VBAT = 3.6 V and VH = 3.0 V. Two 50 um devices in series run cleanly, so every
  long PMOS of the start-up is 50 um.
* ``slow_loss`` with a 10 ns step limit stopped the same way at slow_cold while the gate charged, with
  and without the fix. With 2 ns it runs through.
* The first clean-clone CI run stopped the same way in standby at fast_hot with VBAT = 3.6 V and
  VH = 3.0 V, at the drain's fast fall when IN rises. XS2 and XH1 had their well on DRAIN while their
  source sat on WEAK. They now sit in a well of their own on WEAK, and the second CI run passed.
* With the extracted core a failsafe run takes 5 to 6.5 CPU minutes, and three runs sharing a loaded
  machine ran past the benches' 10 minute limit. The failsafe benches now allow 30 minutes and
  ``slow_loss`` 60.
* To shorten CI, ``slow_loss`` was tried with a 4 ns step limit. It ran through at slow_cold and
  fast_hot in 7.6 CPU minutes instead of about 12, but stopped with "timestep too small" at typical
  at 378 us, on the drain while it regulated, so it keeps 2 ns.
