Gate rises during power-up with IN low
======================================

This is an observation, not yet a failure of any row. In the failsafe benches, which now start with VS
and VH rising together in 1 us and VBAT following from 1 us to 2 us, GATE follows VH up to about 1.6 V
at 0.5 us with IN low and returns to 0 V by 1 us (typical, failsafe_low of the clean-clone CI run, where the gate peak with IN low
reads 1.87 V at typical and 2.26 V at slow_cold). The level
shifter's latch is not resolved while VS and VH are still low, so the driver pulls up for a moment.
VBAT is not up yet in the bench, so no load current flows. With VBAT present before VH, the switch would
conduct for a fraction of a microsecond. The power-up order is not part of the specification, and the
case is kept for the corner work.

The failsafe benches now start from the standby operating point and no longer power up, so this
glitch is no longer part of any row. The gate peak with IN low is now the failsafe's own, at most
1.58 V (fast_hot, clean-clone CI run named in the README). The power-up order is still not benched.
