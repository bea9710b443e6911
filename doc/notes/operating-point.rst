Whole-circuit operating point did not converge
==============================================

The first whole-circuit runs stopped at the initial point ("Transient op failed, timestep too small",
trouble with node drain), and with mismatch two of four samples at typical failed the same way
("singular matrix" at the regulator's divider node).

Cause: in standby many nodes are held only by leakage. The ring's inner nodes floated because both of
their starve units are off, the pump's blocking-switch gate had no driver with IN low, and the
reservoir VCP has no path but junctions.

Fixes in the circuit: every ring node is parked low while FSEN is low, and the blocking-switch gate has
a second long pull-up gated by GATE, so it is defined with IN low as well as with IN high.

Fixes in the benches: ``.nodeset`` starts GATE, DRAIN, VCP, FSEN and NB at their standby levels, and
``rshunt=1e12`` puts 1 Tohm from every node to ground. That resistance returns to ground outside the
VSS pin that the current figures read, so it adds nothing to them, and it is far below any figure
elsewhere. With both, the failing mismatch sample ran through at typical.

With the supply detectors and the driver's failsafe latch in, the operating point failed again, or
settled in a wrong state. In the c3 set of signoff sim runs (extracted core) failsafe_high at typical
and standby with VBAT at 3.6 V over VH at 3.0 V found no operating point, and switching at slow_cold
started with the switch on and the latch set, so no delay could be measured. Adding a capacitor to a
detector node, which changes nothing at DC, was enough to lose the operating point of vs_loss at
typical.

Fixes in the benches: 500 Newton iterations for the operating point (``itl1=500``) instead of 100, and
HOLD, PB and the latch nodes CUT and CUTB given with ``.ic`` (without uic), so they are held at their
standby levels while the operating point is solved and released at the start of the run. All four
runs above then started from the right state. The other standby levels stay a ``.nodeset``.
