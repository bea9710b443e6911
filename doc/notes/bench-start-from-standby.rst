Failsafe benches could not fail the start-up
============================================

The first failsafe benches started with a power-up under ``uic`` and lost VS and VH 3 us after DRAIN
had reached VBAT. The start-up node KICK was then still about 0.6 V below DRAIN, near the threshold of
the start-up PMOS, so the bias started as soon as VH fell, whether or not the kick capacitors worked.
After a real standby of seconds KICK sits at DRAIN and only the kick is left. With the kick capacitors
cut to 1 um by 1 um, the power-up bench still met every row, while the same circuit started from its
standby operating point never turned on.

Cause: the bench, not the circuit. Its initial state was one the product never sees.

Fix: both failsafe benches and ``slow_loss`` now start from the standby operating point, with VS, VH
and VBAT at their levels at t = 0, no ``uic``, and ``.nodeset`` on GATE, DRAIN, VCP, FSEN, NB and KICK.
The bias also has a static start-up path now (see the note on the slow supply loss), so it no longer
depends on the kick at all.
