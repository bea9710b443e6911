Circuit
=======

This is the first whole circuit on transistors, every block a first cut. Figures here come from the
clean-clone CI run of 2026-12-22, simulated on the schematic, unless said otherwise.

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
0.47 uA at typical. The falling VS and VH and a rising DRAIN kick it through 0.1 pF capacitors into a
node held by a leakage keeper. A PMOS gated by VH sits in the kick path, so a drain edge in normal mode
cannot start it. FSEN comes from a drain detector with hysteresis: it rises once DRAIN passes about 1.8 V
and falls below about 1.1 V or when VS returns.

The ring has five stages starved by two NB and two PB units each, with a 60 fF cap_cmim per stage. It
runs at 2.0 MHz at typical, 1.3 MHz at slow_cold and 3.2 MHz at fast_hot. A starved buffer and two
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
NMOS under I_B times an rppd. The other side sinks I_DIS from GATE. C_COMP is 8 pF of cap_cmim from GATE
to PGND. The loop crosses over near 0.28 MHz with about 88 degrees of phase margin at typical, in a loop-gain
run of the regulator alone (schematic) made while designing. That run's deck is not in the
repository, and the model bench's ugf_ratio is meant to replace it.

The whole circuit holds 137 MOS devices of its own, and the failsafe benches add four in the kit's
input buffer, below the 150 that keeps a 75 us run near three CPU minutes.

Changes from the plan
---------------------

* The pump takes NB as well as PB, since its I_CH reference at VCP needs an NB unit to sink into.
* The pump has a VCP limiter. Without it a doubler fed from a 3.6 V drain at start-up would drive VCP and
  its flying capacitors towards 7 V.
* The regulator's reference is flat near 0.82 V, not 1.15 V, because at the unit current the hv NMOS Vgs
  falls only about 0.42 mV/K. DRAIN is halved by a divider instead of being compared with a scaled
  reference.
* There is no I_CH boost until the regulator first conducts. The switch turns on within 10.2 us at
  slow_cold without it.
* The bias start is counted from VS falling through 90%, since the hold-off lets go above VS/2 when cold.
