Supply monitor: attempts at a VH detector that does not ride on DRAIN
=====================================================================

The VS and VH detectors and HOLD now sit in their own cell, ``supply_monitor``, with the same devices
that the bias held before. Its VH pull-up is still XW1, a PMOS from DRAIN gated by VH, so the rows that
the review traced to XW1 are still missed (``signoff/pending`` lists them with their figures). Six
replacements have been tried. Each was run on the schematic monitor in scratch decks (a DRAIN
power-up, then VS and VH ramped down and up over 200 us, DRAIN at VBAT and at 1.3 V) and, where noted,
in the detect bench or the whole-circuit standby bench at typical. None of them was kept.

Nanoamp reference for the pull-ups
----------------------------------

A DRAIN-fed pull-up with one threshold between DRAIN and ground needs tens of millimetres of gate to
stay at a few nanoamps at 3.6 V: a 0.5 um by 400 um PMOS from DRAIN with its gate on ground carries
147 nA at 3.6 V (fast, 27 C) and 25 nA at 1.8 V (slow_cold). We therefore tried a PMOS beta multiplier
whose resistor is a long PMOS in triode with its gate on ground.

* With a 0.3 um by 1000 um resistor and a ratio of 16, a standalone run (DRAIN ramped to 3.6 V, held
  1 ms, then 1.9 V) settled at 5.2 to 5.6 nA for both legs at the three corners, and 2.4 to 2.7 nA at
  1.9 V.
* With 1800 um in the monitor the loop took more than 100 us to settle after a DRAIN edge, because the
  resistor's channel (about 1 pF) charges its source node through about 58 Mohm. A PMOS diode from
  DRAIN to that node cut the settling to about 50 us.
* With the resistor's gate two diodes under DRAIN, so that a much shorter resistor would do, the loop
  decayed to tens of picoamps at every corner.
* In the whole-circuit standby bench at typical that node lagged a falling DRAIN when IN rose, and
  3.84 V stood across the ratio-16 PMOS with VBAT at 3.6 V over VH at 3.0 V. A PMOS that takes the
  node down with DRAIN left the operating point in failsafe (3.6 mA standby).

VH pull-up copied from XV1
--------------------------

The VS detector's diode XV1 carries a few nanoamps while VS is present, so a PMOS copying it can pull
VHB up without VH on any PMOS gate. The copy follows DRAIN - VS, which at slow_cold (DRAIN 3.0 V,
VS 1.08 V) gives about 0.45 nA and at fast_hot about 8 nA. With the present stack (XW2 and two diodes)
the VH level fell to 1.40 V (typical) and 1.41 V (fast_hot), and slow_cold saw no fall above 0.4 V.
Two more stack diodes raised VN1, against which the NOR reads VHB, beyond the NOR's reach, and HOLD no
longer fell at typical.

Starved inverter
----------------

XW1 and the stack were both limited by copies of XV1, so that the level would sit between DRAIN and
the stack as in the present detector. With equal limits neither side decides, and the VH level fell
to 0.25 V (typical) and 0.50 V (fast_hot).

XW1 behind a limiter
--------------------

XW1 was kept and fed through a PMOS copying four XV1 units. Standby with VBAT at 3.6 V over VH at
3.0 V fell from about 158 nA to 10.4 nA (standby bench, fast at 27 C), and the highest device voltage
of that run to 3.64 V. The limited pull-up loses against the stack, though, and the VH level fell to
1.57 V at fast_hot. With a stack ten times weaker it read 1.99 V at fast_hot but 1.58 V at typical,
and the detect bench at slow_cold found no operating point.

Reference and a ground-referenced VH readout
--------------------------------------------

The last version combined the reference with a small VH input (0.3 um by 20 um) over a 0.3 um by
3000 um diode, which runs near its zero temperature coefficient at 2 nA. An inverter reads DH against
the diode node S1, and once HOLD falls a multiplexer hands the decision to the VH-powered return
comparator, whose node rests high in standby. In the scratch decks the VH detect level read 2.03 V
(typical), 2.16 V (slow_cold) and 1.93 V (fast_hot), the detect bench at slow_cold read 2.39 V and a
detect time of 4.1 us, and the standby bench at typical read 11.9 nA, and 13.2 nA with VBAT at 3.6 V
over VH at 3.0 V. It was not kept because:

* the return comparator let HOLD return at 1.96 V (typical) and 1.85 V (fast_hot) with DRAIN at
  1.3 V, below the detect level, and not at all at slow_cold;
* the detect bench found no operating point at fast_hot, and at typical the run crawled with 0.1 mA
  from DRAIN;
* S1, with 2 pF of gate on it, takes about 1 ms to charge after a power-up.

NMOS reference with every pull-up mirrored
------------------------------------------

The sixth attempt kept the stack and the return comparator and changed the supply side: an NMOS beta
multiplier feeds mirrored pull-ups on VSB and VHB, so that no PMOS gate sees VS or VH. The reference
has 1 um by 20 um PMOS units, a 2 x (1 um by 8 um) NMOS diode against a ratio-4 NMOS, and a 0.3 um by
1000 um NMOS in triode as the resistor. Scratch decks and detect-bench runs of this section are kept in
``/work/runs/s3``, and the netlists on the branches ``mon9`` and ``monvh``.

* With the resistor's gate (QG) on two 0.3 um by 200 um diodes fed by a third unit, the DC solution
  was flat from DRAIN = 2.2 V up: 1.50, 1.76 and 1.21 nA a unit at typical, slow_cold and fast_hot
  (``ref5``), and 1.16, 0.95 and 1.19 nA at 1.5 V.
* In transient that point was not held. After DRAIN stepped from 0.1 V to 3.6 V the unit rose to
  6 nA and then fell to 0.38 nA within 30 us (``ref8``, typical). A 1 ms transient operating point of
  the detect bench left PR 0.10 to 0.14 V nearer DRAIN than the DC solution at every corner, so about
  ten to fifty times less current (``p5/o_*``). QG carries 1 pF of resistor gate and is charged by one
  unit, and the loop through it has a second, nearly dead state.
* With the resistor's gate on DRAIN instead, the DC solution gave 3.6, 3.4 and 3.9 nA at 3.6 V and
  about half that at 1.8 V (``ref7``). A DRAIN edge couples the 0.7 pF of gate into the resistor's
  source, though, and the unit had fallen to 0.27 nA 30 us after a DRAIN rise.
* The models return NaN for a 0.3 um by 1000 um gate during gmin stepping. Four 250 um segments
  removed the NaN in a one-case deck at typical (``p3``), but the detect bench with all eight cases
  still found no operating point at one corner or more in most variants (gmin stepping, source
  stepping and the transient fallback all failed), with or without node sets.
* In the whole-circuit standby bench at typical (``sb1``, extracted ring, pump and regulator, the rest
  schematic) the mirrored pull-ups drew 11.8 nA, and 12.1 nA with VBAT at 3.6 V over VH at 3.0 V. In the same run VR, between XW11 and XW12, which are
  both off in standby, rose to 4.97 V as DRAIN fell at IN's rising edge, so 4.99 V stood across XW12.
* VSB with two units, XV4 of 0.3 um by 24 um, and a first inverter of one unit against a 0.3 um by
  8 um NMOS (so VSB only has to rise about 0.1 V over its rest) gave detect times of 1.6 to 3.5 us at
  VBAT and 2.6 to 3.7 us at 1.9 V (``d7``). The levels spread from 0.82 V (slow_cold) to 0.46 V
  (fast_hot). XV4's own gate voltage at a few nanoamps moves by 0.26 V between those corners
  (``vgs``), which leaves about 0.1 V of the 0.5 to 0.9 V window for hysteresis and lag.
* A stronger NOR pull-up (XL3 and XL4 of 2 um by 1 um) in the present monitor moved the VS detect
  level to 0.41 V at slow_cold and 0.07 V at fast_hot (``n1``), because there VSB rises only to a
  diode under DRAIN.

With that reference in place, the VH stack was sized in six more detect-bench rounds at the three
corners (``/work/runs/monvh``), with these results:

* Any stack of three weak-inversion devices that settles within microseconds spread the VH level by
  about 0.9 V between fast_hot and slow_cold, the whole 1.8 to 2.7 V window. The present one read
  1.93 V at typical and 1.20 V at fast_hot.
* One long diode (0.3 um by 1700 to 2000 um) under a 0.3 um by 15 um input gave 1.9, 2.2 and 2.5 V in
  DC, and a return comparator with two 2 um by 2 um diodes tracked it with 0.10 to 0.18 V of
  hysteresis. In the bench, though, the 1 to 2 pF on VN1 settles over about 100 us, VN1 started
  anywhere from 0.37 to 2.3 V, and the levels scattered. The same capacitance held HOLD up through
  XL6 when VS fell, and ``detect_vs_time_1v9`` at typical went from 10 to 26 us.
* With DRAIN at 1.9 V, VN1 rests near 1.15 V, so XL6 has about 0.75 V of drive, HOLD cannot fall below
  VN1, and the HOLDB inverter that would empty VN1 through XW14 never switches. HOLD drifted from
  1.90 V to 1.47 V in 30 us, which is why ``detect_vh_time_1v9`` never fires. A stack read against
  VN1 cannot serve a DRAIN of 1.9 V, so VHB must swing from ground to DRAIN, as VSB does behind its
  first inverter in the sixth attempt.

What a next attempt needs
-------------------------

The figures above point to a reference whose large gates sit on nodes that a unit current need not
charge, with an operating point that the solver finds from DC and that a DRAIN edge does not upset,
every gate split into segments of 250 um or less, and a VH stack whose output swings from ground to
DRAIN and whose nodes do not store their own history. The return comparator's VR node must also be
held while the core is off. The present VS pull-up (XV1 and XV3) works with DRAIN
at VBAT but not with DRAIN at 1.9 V at slow_cold, where DRAIN - VS leaves XV1 and XV3 about 0.8 V
between them, so ``detect_vs_time_1v9`` is missed there. With DRAIN at 1.3 V at slow_cold, HOLD does
not return at all in the detect bench, for VS or for VH. A scratch run shows why for VS: VSB falls
to 0.59 V, the drop of the diode XV8, once VS passes 0.78 V, and with DRAIN at 1.3 V that leaves the
NOR's 5 um long PMOS about 0.7 V, so HOLD crept from 0.05 V to 0.19 V in 40 us. A 2 um by 0.6 um XV8,
for a lower VSB, left the detect bench without an operating point at typical and slow_cold, so it was
not kept either.
