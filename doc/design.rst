Circuit
=======

This is the whole circuit on transistors, with the ring, pump and regulator drawn. Figures here come from
the clean-clone CI run named in the README, unless said otherwise.

Modes
-----

The switch follows IN only while both logic supplies are present. Losing either one, at any rate, or
either hanging below its detect level, is failsafe, and the drain-fed section then turns the switch on
whatever IN says.

.. list-table::
   :header-rows: 1

   * - VS
     - VH
     - Mode
     - Switch
   * - present
     - present
     - normal
     - follows IN
   * - absent or low
     - present
     - failsafe
     - with IN low before, turned on by the drain-fed section and regulated at 1.3 to 1.9 V; with IN
       high before, held fully on from VH by the level shifter's latch, since the drain then sits near
       0.3 V and the drain-fed section has no supply
   * - present
     - absent or low
     - failsafe
     - on, drain regulated at 1.3 to 1.9 V
   * - absent or low
     - absent or low
     - failsafe
     - on, drain regulated at 1.3 to 1.9 V

When both supplies are back, in either order, HOLD rises, FSEN falls and the driver follows IN again.
The vs_loss and vh_loss benches measure the return from the returning supply's range minimum.

Normal mode
-----------

The level shifter is an lv inverter on VS and a cross-coupled hv pair on VH with 8 um pull-downs and
0.6 um pull-ups, so the pull-downs win easily at VS = 1.08 V. The driver tapers by about 4 to a 10 um
pull-up and a 10 um pull-down. Its last pre-driver and the pull-up's n-well run from VMAX, a well
switch at the higher of VH and GATE, and a PMOS gated by VH keeps the pull-up's gate at GATE once VH is
gone, so GATE cannot drain into a dead VH. The switch is ten 30 um by 0.6 um hv NMOS units.

In normal mode the bias is held off by HOLD, which is high only while VS and VH are both present, so NB
sits at 0 V, PB at DRAIN and FSEN low.
Every mirror in the ring, pump and regulator is then cut, the ring's nodes are parked low, and the
pump's stage drivers are stopped.

Failsafe
--------

The bias is a beta multiplier with eight NMOS units over about 220 kohm of rppd, for I_B of about
0.47 uA at typical. Its start-up is static and works whenever HOLD is low: a 50 um long PMOS gated by
HOLD lifts a node STX (about 1 uA at DRAIN = 3.6 V, 0.1 uA in regulation), and STX drives a small
follower from DRAIN into NB. When the core runs, four NB units pull STX back to ground. There is no
capacitive kick, so no VS or VH edge can lift a node above DRAIN, and the start-up does not depend on
how fast the supplies decay or how long the standby lasted.

HOLD comes from the supply monitor (``cells/supply_monitor.spice``), the NOR of a VS detector and a
VH detector on DRAIN, so either supply missing starts the failsafe. The devices are those that the bias
held before this change. The levels below are from the detect bench at the three corners (schematic
monitor and bias, run named in the README), falling with DRAIN at VBAT and returning with DRAIN at VBAT
or at 1.3 V, the bottom of the regulation window.

.. list-table::
   :header-rows: 1

   * - Detector
     - Falls below
     - Returns above
     - Detect time, DRAIN at VBAT
   * - VS
     - 0.528 to 0.638 V
     - 0.587 to 0.885 V, none at slow_cold with DRAIN at 1.3 V
     - 1.06 to 1.42 us
   * - VH
     - 1.758 to 2.094 V
     - 2.248 to 2.628 V, none at slow_cold with DRAIN at 1.3 V
     - 2.94 us (fast_hot) to 9.40 us (slow_cold)

The VS detector compares a narrow 15 um long NMOS on VS, at a current density where its Vgs moves
little over corners, with a pull-up of a few nA through a 400 um long PMOS diode and a small PMOS on VS.
The input NMOS was 70 um long at first, and as VS came back its channel charge lifted the floating node
VP to 7.5 V in vs_loss at typical. The pull-up halves while VS is present, and that is most of what the
detectors add to standby. The VH detector makes VH carry its pull-down through an NMOS on VH and two
diodes, against a PMOS from DRAIN gated by VH, which costs nothing while VH is present and DRAIN is not
above VH. That standby path lets go about one volt under DRAIN. Once the core runs, a second comparator
decides the return, with its gate one diode under VH and a current of I_B/2 drawn from VH, so the
return level holds at a lowered drain as well. The devices gated by VS or VH on the side of VSB and VHB
are small, or sit behind a diode, because the channel charge of a long device on a falling supply
pulled those nodes below ground. A 0.15 pF capacitor from HOLD to DRAIN takes HOLD along with fast
normal-mode DRAIN edges, because its weak pull-ups lagged a DRAIN rise and the bias's start-up switch
opened for a moment.

The VH pull-up XW1 is what the present monitor still gets wrong. Its drive is DRAIN - VH, so with VBAT
at 3.6 V over VH at 3.0 V it leaks about 150 nA, its channel charge moves VHB past its rails on fast VH
edges, and at slow_cold it detects late and low. With DRAIN at 1.9 V and VH just under its level it has
no drive at all. The design note on the attempts at a VH detector that does not ride on DRAIN gives the
six replacements tried and why none was kept, and signoff/pending lists every row still missed.

HOLD shunts NB, keeps STX low and clears FSEN, and the driver takes it as well. FSEN comes from a drain
detector with hysteresis: it rises once DRAIN passes about 1.8 V and falls below about 1.1 V or when
HOLD returns. A 50 fF capacitor holds the weak drain-detector node HIGH.

The driver keeps a copy of FSEN on VMAX, a latch whose output CUT is set by FSEN and cleared by HOLD.
Both inputs sit at DRAIN level, which is only 1.3 V in regulation, so the latch has 4 um long pull-ups
and wide input NMOS. CUT drives the cuts through a buffer, CUTD, whose first inverter has a strong NMOS,
so the cuts let go only once CUT is within about a threshold of ground. CUTD opens a series PMOS in each
pre-driver and pulls the pre-driver outputs low, so
the pull-down's gate sits at ground and the pull-up's gate at VMAX. Neither path can then act on GATE,
whatever VH does between 0 and 3.6 V, and the latch draws no static current. With the switch on in
normal mode HOLD is near 0.3 V, too low to clear anything, and the latch keeps its cleared state by
itself. When both supplies return, HOLD clears CUT before FSEN falls, and the driver follows A and AB
again. Without the buffer a half-cleared CUT let the pull-up turn the switch on, DRAIN fell to 0.23 V
and took HOLD's supply with it, and the latch drifted back into the cut with about 1 uA from VH
(vh_loss at typical, extracted core). With it the same run reads 25 nA once VH is back.

The ring has five stages starved by two NB and two PB units each, with a 60 fF cap_cmim per stage. It
runs at 1.90 MHz at typical, 1.21 MHz at slow_cold and 2.97 MHz at fast_hot, with the drawn ring. A starved buffer and two
inverters give PHI and PHIB.

The pump is a cross-coupled doubler with two 2 pF flying capacitors into a 4 pF reservoir VCP, which a
diode from DRAIN precharges. Its stage drivers are NOR gates of the phase and STOP. STOP comes from a
limiter that compares VCP with GATE through a PMOS, so VCP stays about a threshold above GATE. That keeps
VCP and the pump's inner nodes at or below DRAIN while DRAIN is still high, and at about 2.3 V in
regulation. I_CH is two unit currents mirrored from a PMOS diode at VCP (fed by one NB unit) into GATE
through a blocking PMOS whose gate and n-well sit at the higher of VCP and GATE. The blocking gate is
pulled low by FSEN and held up by two 2 um long PMOS, one on DRAIN (on with IN high) and one on GATE (on
with IN low). Two NMOS gate capacitors of about 20 fF each hold the well node VHI, which otherwise
floats once GATE passes VCP less a threshold and was coupled up to 3.69 V by a rising GATE at fast_hot.
In normal mode the mirror output X is tied to VCP by a long PMOS driven from an inverter of BG on VHI,
and the limiter's middle node LIMS is tied to LIM by a PMOS on FSEN, so no edge can leave either one
floating outside the rails. Both ties open in failsafe, as the design note "Pump: X and LIMS left above
VBAT after edges" explains.

The regulator steers four NB units between two 40 um by 1 um hv NMOS with about 10 kohm of degeneration.
One side compares half of DRAIN, from an rppd divider with a bypass, with a reference made of a diode
NMOS under I_B times an rppd. The other side sinks I_DIS from GATE. C_COMP is 10.8 pF of cap_cmim from
GATE to PGND, drawn as two 60 um halves because one MIM device may not exceed 5625 um2. The model bench
(``doc/model.rst``) puts the loop's unity-gain frequency at 0.18 of the ring frequency at slow_cold, where
the ring is slowest, and C_COMP was raised from 8 pF to get it below the plan's fifth.

The whole circuit holds 192 MOS devices of its own (two of them shorted dummies beside the regulator's
pair, and three used as gate capacitors in the pump), and the failsafe benches add four in the kit's
input buffer. The plan no longer caps the count. It budgets CI's CPU time instead, and the README gives
the CPU time that one run takes.

Drawn core
----------

The ring, the pump and the regulator with C_COMP are drawn by ``layout/core.py``, one gdstk script that
places the kit's own PCells (made in KLayout one at a time) and wires them by hand. ``make layout``
writes ``build/gds/ring.gds``, ``pump.gds`` and ``regulator.gds``, and ``make picture`` draws
``doc/core.png`` from them with ``layout/picture.py``.

Every part of N+Activ outside the n-wells lies within 20 um of a substrate tie, as LU.b of the kit's
layout rules (section 7.2, latch-up) asks. The kit's KLayout deck, which signoff's DRC runs, flags an
N+Activ shape only when no part of it comes that close, so ``layout/latchup.py`` reads each part, and
``make latchup`` (part of ``make test``) fails the build on a part out of reach. In the clean-clone CI
run of dc4834b it read a farthest distance of 4.2 um in the ring, 11.1 um in the pump and 13.4 um in the
regulator, from the drawn GDS. The pump's NMOS row has a tie at each end, one at the left end
of its centre group and one in that group's middle.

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

A VS loss with IN high leaves the switch on from VH rather than regulated, as the mode table says. A
VH sag to 1.65 V with IN high leaves the switch on from the low VH, with the drain at 0.55 to 1.04 V
(vh_sag), which the mode table allows. The supply monitor still has the VH pull-up gated by VH, so the
rows that depend on it are missed: standby with VBAT at 3.6 V over VH at 3.0 V, the VH detect level and
detect time at slow_cold, the detect times with DRAIN at 1.9 V, the returns with DRAIN at 1.3 V at
slow_cold, vh_sag with IN low at slow_cold, and the device rows where VHB or VX leave their rails.
vs_loss at fast_hot with IN low still relapses once (the drain climbs back to VBAT at 19 us before it
settles). signoff/pending lists each of these with its figure. The 0.1 pF capacitor XC1 on VHB is
still in the monitor, although the plan asks that no capacitor slow a detect node, because without it
vh_loss at fast_hot stopped with "timestep too small".

Changes from the plan
---------------------

* The pump takes NB as well as PB, since its I_CH reference at VCP needs an NB unit to sink into.
* The pump has a VCP limiter. Without it a doubler fed from a 3.6 V drain at start-up would drive VCP and
  its flying capacitors towards 7 V.
* The regulator's reference is flat near 0.82 V, not 1.15 V, because at the unit current the hv NMOS Vgs
  falls only about 0.42 mV/K. DRAIN is halved by a divider instead of being compared with a scaled
  reference.
* There is no I_CH boost until the regulator first conducts. The switch turns on within 22.0 us at
  slow_cold without it, in the clean-clone CI run named in the README.
* The bias start is counted from VS falling through 90%, since the hold-off lets go above VS/2 when cold.
* The bias has a static start-up path and no kicks, and the hold-off needs both supplies, each through
  a detector with hysteresis rather than an NMOS gated by the supply.
