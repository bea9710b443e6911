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
