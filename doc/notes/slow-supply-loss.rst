Slow supply loss turned the switch on hundreds of microseconds late
===================================================================

With VS and VH decaying as an RC with a 300 us time constant and IN low, the first circuit turned the
switch on 251 us (slow_cold) and 324 us (typical) after VS fell through 50%, in schematic runs started
from a power-up. Three things added up:

* The bias had no static start-up. A kick through 0.1 pF is 330 nA for a 3.3 V fall in 1 us, but only
  0.33 nA for a fall in 1 ms, which the keeper absorbs.
* The VS hold-off was an hv NMOS gated by VS itself, so it let go gradually while VS fell from about
  0.55 V to 0.2 V.
* The driver's pull-down still held GATE while VH was partly present, against 1 uA of I_CH.

Fixes, all in the circuit:

* A static start-up in the bias. A stacked pair of long PMOS gated by VH feeds a node STX once VH has
  gone (about 60 nA at DRAIN = 1.6 V and 0.6 uA at 3.6 V), and STX drives a small follower from DRAIN
  into NB until the core runs and two NB units take STX back to ground. The pull-up is off while VH is
  present, so standby pays nothing for it. The kick path stays, and speeds up a fast loss. A first cut
  pulled PB down instead, which the drain detector read as a high drain, so FSEN rose before the core
  ran and the ring's first cycle reached 6.7 MHz (failsafe_low at typical, schematic).
* A VS detector on DRAIN drives the hold-off. Its input NMOS on VS works against the same kind of weak
  pull-up, and four more units switched in by HOLD give it hysteresis, so HOLD snaps from DRAIN to 0
  near one hv threshold of VS and comes back only above it. HOLD now gates the NB shunt, the start-up
  and the clearing of FSEN.
* FSEN holds the driver's pull-down off, through a 1 um NMOS on its gate node.

Test: the ``slow_loss`` bench at every corner, from the standby operating point, and the project's
rows ``slow_loss_on``, ``slow_loss_drain_min`` and ``slow_loss_drain_max``.
