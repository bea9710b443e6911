Circuit
=======

This is the whole circuit on transistors, with the ring, pump and regulator drawn. Figures here come from
the clean-clone CI run named in the README, unless said otherwise.

Normal mode
-----------

The level shifter is an lv inverter on VS and a cross-coupled hv pair on VH with 8 um pull-downs and
0.6 um pull-ups, so the pull-downs win easily at VS = 1.08 V. The driver tapers by about 4 to a 10 um
pull-up and a 10 um pull-down. Its last pre-driver and the pull-up's n-well run from VMAX, a well
switch at the higher of VH and GATE, and a PMOS gated by VH keeps the pull-up's gate at GATE once VH is
gone, so GATE cannot drain into a dead VH. The switch is ten 30 um by 0.6 um hv NMOS units.

In normal mode the bias is held off by an hv NMOS on VS, so NB sits at 0 V, PB at DRAIN and FSEN low.
Every mirror in the ring, pump and regulator is then cut, the ring's nodes are parked low, and the
pump's stage drivers are stopped.

Failsafe
--------

The bias is a beta multiplier with eight NMOS units over about 220 kohm of rppd, for I_B of about
0.47 uA at typical. Two start-up paths work into NB. A static one starts the core at any rate of supply
loss: once VH has gone, a stacked pair of 50 um long PMOS gated by VH lifts a node STX with tens of nA
(about 0.6 uA at DRAIN = 3.6 V), and STX drives a small follower from DRAIN into NB. When the core runs,
two NB units pull STX back to ground. The falling VS and VH and a rising DRAIN also kick the core through
0.1 pF capacitors into a node held by a leakage keeper, which speeds up a fast loss. A PMOS gated by VH
sits in that kick path, so a drain edge in normal mode cannot start it.

The hold-off is driven by a VS detector on DRAIN. Its input NMOS on VS works against the same kind of
weak pull-up, so its output HOLD sits at DRAIN while VS is present and drops once VS falls below about one
hv threshold. Four more input units, switched in by HOLD, give it hysteresis, so the release snaps over
instead of letting go gradually. HOLD shunts NB, keeps STX low and clears FSEN. With VS and VH present
neither weak pull-up conducts, so standby pays nothing for the static start-up. FSEN comes from a drain
detector with hysteresis: it rises once DRAIN passes about 1.8 V and falls below about 1.1 V or when VS
returns. The bias brings its HOLD out to the driver as well.

The driver keeps a copy of FSEN on VMAX, a latch whose output CUT is set by FSEN and cleared by HOLD.
Both inputs sit at DRAIN level, which is only 1.3 V in regulation, so the latch has 4 um long pull-ups
and wide input NMOS. CUT opens a series PMOS in each pre-driver and pulls the pre-driver outputs low, so
the pull-down's gate sits at ground and the pull-up's gate at VMAX. Neither path can then act on GATE,
whatever VH does between 0 and 3.6 V, and the latch draws no static current. With the switch on in
normal mode HOLD is near 0.3 V, too low to clear anything, and the latch keeps its cleared state by
itself. When both supplies return, HOLD clears CUT before FSEN falls, and the driver follows A and AB
again within about 50 ns in the driver block bench.

The ring has five stages starved by two NB and two PB units each, with a 60 fF cap_cmim per stage. It
runs at 1.93 MHz at typical, 1.22 MHz at slow_cold and 3.03 MHz at fast_hot, with the drawn ring. A starved buffer and two
inverters give PHI and PHIB.

The pump is a cross-coupled doubler with two 2 pF flying capacitors into a 4 pF reservoir VCP, which a
diode from DRAIN precharges. Its stage drivers are NOR gates of the phase and STOP. STOP comes from a
limiter that compares VCP with GATE through a PMOS, so VCP stays about a threshold above GATE. That keeps
VCP and the pump's inner nodes at or below DRAIN while DRAIN is still high, and at about 2.3 V in
regulation. I_CH is two unit currents mirrored from a PMOS diode at VCP (fed by one NB unit) into GATE
through a blocking PMOS whose gate and n-well sit at the higher of VCP and GATE. The blocking gate is
pulled low by FSEN and held up by two long PMOS, one on DRAIN (on with IN high) and one on GATE (on with
IN low).

The regulator steers four NB units between two 40 um by 1 um hv NMOS with about 10 kohm of degeneration.
One side compares half of DRAIN, from an rppd divider with a bypass, with a reference made of a diode
NMOS under I_B times an rppd. The other side sinks I_DIS from GATE. C_COMP is 10.8 pF of cap_cmim from
GATE to PGND, drawn as two 60 um halves because one MIM device may not exceed 5625 um2. The model bench
(``doc/model.rst``) puts the loop's unity-gain frequency at 0.18 of the ring frequency at slow_cold, where
the ring is slowest, and C_COMP was raised from 8 pF to get it below the plan's fifth.

The whole circuit holds 169 MOS devices of its own (two of them shorted dummies beside the regulator's
pair), and the failsafe benches add four in the kit's input buffer. That is above the 150 that the plan
set to keep a 75 us run near three CPU minutes. The static start-up and the VS detector added twelve,
splitting the regulator's pair into units for matching added eight, XM21, which holds the kick path's
middle node while VH is present, added one, and the driver's failsafe latch and cuts added nine. The
README gives the CPU time that one run now takes.

Drawn core
----------

The ring, the pump and the regulator with C_COMP are drawn by ``layout/core.py``, one gdstk script that
places the kit's own PCells (made in KLayout one at a time) and wires them by hand. ``make layout``
writes ``build/gds/ring.gds``, ``pump.gds`` and ``regulator.gds``, and ``make picture`` draws
``doc/core.png`` from them with ``layout/picture.py``.

.. image:: core.png
   :width: 600

.. list-table::
   :header-rows: 1

   * - Block
     - Bounding box of the drawn GDS
     - Matching drawn
   * - ring
     - 100 um by 14 um
     - five identical 13.5 um stage slices, each with its 60 fF cap_cmim over its own devices, the phase
       buffers after the fifth
   * - pump
     - 77 um by 138 um
     - the two doubler halves and their flying capacitors as mirror images about the block's axis,
       with STOP on the axis
   * - regulator
     - 140 um by 284 um
     - the steering pair as four 10 um units each in D A B B A A B B A D order with shorted end dummies,
       the degeneration resistors as two segments each in A B B A order, the four divider resistors as
       ten straight segments each in 0123 3210 order, the tail units together

Every whole-circuit bench simulates the three blocks from their extracted netlists (Magic, capacitance
only), and each block has its own analog sign-off configuration in ``signoff/`` with DRC, LVS and one
row from its block bench. The bias, driver, level shifter and switch are not drawn.

Known limits
------------

With VS lost and VH still present the switch keeps the state that IN last set, so with IN low it stays
off. The failsafe acts only once both supplies are gone, as the specification asks. A mode for the
loss of VS alone is later work.

Changes from the plan
---------------------

* The pump takes NB as well as PB, since its I_CH reference at VCP needs an NB unit to sink into.
* The pump has a VCP limiter. Without it a doubler fed from a 3.6 V drain at start-up would drive VCP and
  its flying capacitors towards 7 V.
* The regulator's reference is flat near 0.82 V, not 1.15 V, because at the unit current the hv NMOS Vgs
  falls only about 0.42 mV/K. DRAIN is halved by a divider instead of being compared with a scaled
  reference.
* There is no I_CH boost until the regulator first conducts. The switch turns on within 14.3 us at
  slow_cold without it, in the clean-clone CI run named in the README.
* The bias start is counted from VS falling through 90%, since the hold-off lets go above VS/2 when cold.
* The bias has a static start-up path beside the kicks, and the VS hold-off is a detector with
  hysteresis rather than an NMOS gated by VS.
