Runs outside CI
===============

These runs are too long for CI or are made once. Each ran on its own copy of the tree, started by
``benches/records/run.sh`` through ``make records`` or ``make crossings``, with the ring, pump and
regulator simulated from their extracted layout and every other block as its schematic. Figures are
from the ``make records`` and ``make crossings`` runs of 2026-12-22 on the commit that put XS2 and XH1
in a well on WEAK, the one that CI signed off.

Start-up without the kick capacitors
------------------------------------

``make records`` deleted XC1 and XC2 from the bias in its copy, so only the static start-up was left.
This was the test of the design review's R9. The kick network has since been taken out of the circuit,
so every run now starts on the static start-up alone, and the case is no longer part of ``make records``.
The runs below were made on the circuit before that change.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - failsafe_low, kick capacitors removed
     - slow_cold
     - switch on 14.5 us after VS falls through 50%, settled 16.9 us, drain 1.660 to 1.680 V, bias
       start 1.52 us
   * - slow_loss, kick capacitors removed
     - slow_cold
     - switch on as VS falls through 0.566 V, before it reaches 0.4 V, drain settled 1.657 to 1.679 V

VBAT drop of 0.4 V in failsafe
------------------------------

``vbat_drop`` is failsafe_low with the 60 us VBAT step made 0.4 V downward, run at fast_hot (R14).
DRAIN falls to 1.178 V, above the FSEN trip near 1.1 V, so FSEN stays high, the switch stays on and the
failsafe does not restart. The gate dips only to 1.40 V, and DRAIN is back within 10 mV of its new
level of 1.485 V 1.7 us after the drop. Before the drop the run meets every row of failsafe_low at
fast_hot (drain 1.469 to 1.489 V). No fix was needed.

Slow VBAT rise with VS and VH dead
----------------------------------

``slow_rise`` ramps VBAT from 0 to 3.0 V in 1 ms at slow_cold with VS, VH and IN at 0 (R10).
The bias starts from the static path alone, FSEN rises at 623 us when VBAT has reached 1.87 V, the switch
turns on, and over the last 50 us DRAIN is regulated between 1.653 and 1.680 V while VBAT finishes its
ramp and stays at 3.0 V.

Bias block bench
----------------

``make blocks`` runs the bias's own bench through ``benches/records/records.toml``. After the static
start-up and the VS detector went in, its operating point failed at typical and slow_cold until the
bench gave the new nodes (HOLD, WEAK, VSB, STX) their ``.nodeset`` and 1 Tohm to ground from every node,
as the whole-circuit benches do. Then, on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias start, IN low / IN high (us)
     - NB peak on a normal-mode drain edge (mV)
     - Standby current, DRAIN at VBAT (nA)
   * - typical
     - 1.07 / 11.5
     - 20
     - 0.36
   * - slow_cold
     - 1.11 / 11.5
     - 28
     - 0.32
   * - fast_hot
     - 1.05 / 11.4
     - 18
     - 0.76

The IN-high start counts from the loss, and the bench's drain rises only at 15 us.

Crossings
---------

The locked corners pair slow with cold and fast with hot. ``make crossings`` runs failsafe_low,
failsafe_high and switching at the other two pairings, with each corner's supplies and the temperature
swapped (``--at temp=85`` on slow_cold, ``--at temp=-40`` on fast_hot).

Every locked limit that applies is met at both crossings.

.. list-table::
   :header-rows: 1

   * - Run
     - Slow, 85 C
     - Fast, -40 C
   * - failsafe_low: on, settled (us)
     - 12.5, 14.8
     - 8.3, 12.2
   * - failsafe_low: drain (V), ripple (mV)
     - 1.594 to 1.609, 14.4
     - 1.516 to 1.540, 23.1
   * - failsafe_low: ring (MHz), overshoot ratio
     - 1.73, 0.057
     - 2.15, 0.083
   * - failsafe_high: on, settled (us)
     - 12.4, 14.7
     - 8.4, 12.4
   * - failsafe_high: drain (V), ripple (mV)
     - 1.595 to 1.609, 13.5
     - 1.516 to 1.540, 23.4
   * - switching at VH = 3.0 V: on, off (ns)
     - 13.1, 5.7
     - 5.5, 3.2
   * - switching at VH = 3.6 V: on, off (ns)
     - 9.5, 6.0
     - 3.9, 3.3

The gate stays within 5 uV of VH at the end of the on pulse and the drain at or below 0.29 V in every
switching run. The project's stress bound reaches 3.93 V in switching at VH = 3.6 V, as it does on
the locked corners.

Extracted core against schematic
--------------------------------

failsafe_low at each corner on the commit that CI signed off, once with the ring, pump and regulator
extracted (the clean-clone CI run) and once all schematic (``signoff sim ... --schematic``, outside CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, extracted / schematic
     - slow_cold, extracted / schematic
     - fast_hot, extracted / schematic
   * - t_on_us
     - 10.81 / 10.69
     - 14.35 / 14.22
     - 8.35 / 8.22
   * - t_settle_us
     - 12.97 / 12.79
     - 16.77 / 16.58
     - 13.11 / 12.61
   * - drain (V)
     - 1.558 to 1.576 / 1.557 to 1.575
     - 1.660 to 1.679 / 1.658 to 1.678
     - 1.469 to 1.489 / 1.473 to 1.487
   * - ripple_mv
     - 17.7 / 18.0
     - 19.1 / 19.8
     - 20.5 / 13.9
   * - ring_mhz
     - 1.93 / 2.14
     - 1.22 / 1.35
     - 3.02 / 3.40
   * - i_drain_ua
     - 11.3 / 12.3
     - 8.1 / 8.0
     - 17.2 / 18.9
   * - overshoot_ratio
     - 0.068 / 0.053
     - 0.059 / 0.048
     - 0.077 / 0.059

The drawn ring's wiring slows it by about 10%, and the loop rings a little more after the VBAT step,
still far inside the 0.3 limit. The regulated drain moves by at most 4 mV.

Mismatch at typical, 30 samples
-------------------------------

``make mismatch`` runs ``signoff sim signoff/towdrive.toml failsafe_low --corner typical --samples 30
--out build/mismatch -j 3`` and then ``benches/mismatch.py build/mismatch``, which reads each sample's
figures from its ``post.log``. This is the schematic-level whole circuit with the drawn ring, pump and
regulator extracted, run once on 2026-12-22 on the commit after the clean-clone CI run of that day's
first change. Its nominal run gave the same typical figures as that CI run. The circuit changed after
it: C_COMP grew from 8 to 10.8 pF, A and AB of the level shifter got 0.15 pF each, and XM21 holds the
kick path's middle node while VH is present. None of these acts on the settled drain's DC level, so
the spread below stands for the present circuit, but the run was not repeated on it. The samples are signoff's
fixed seeds 1 to 30. Every one of the 30 samples ran to the end and gave its figures, and the run
took 57 minutes of wall time at three simulations at once.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (V)
     - Sigma (mV)
     - Lowest sample (V)
     - Highest sample (V)
   * - vd_min_v
     - 1.5596
     - 32.1
     - 1.5092
     - 1.6231
   * - vd_max_v
     - 1.5802
     - 34.2
     - 1.5251
     - 1.6473
   * - mid-window drain, (vd_min_v + vd_max_v) / 2
     - 1.5699
     - 33.1
     - 1.5171
     - 1.6352

Sigma is the sample standard deviation (n - 1). The mid-window drain at 3 sigma spans 1.471 to
1.669 V, inside the 1.3 to 1.9 V window by at least 170 mV. Its 3 sigma of 99 mV is above the 60 mV
that the design review's R5 sized the regulator for. Over the same samples t_on_us ran from 9.38 to
12.69 us, ripple_mv from 15.9 to 27.1 mV and ring_mhz from 1.70 to 2.20 MHz, and every locked row that
the run judged was met.

The model's mismatch budget (``doc/model.rst``), from the kit's matching coefficients and the gm/I of
the units at I_B, is 22.3 mV one sigma at typical: 17.1 mV from the bias core's I_B, 12.4 mV from the
reference current, 6.6 mV from the ratio of I_CH to I_DIS and 3.1 mV from the pair (``make sweeps``,
block runs at typical and 27 C). That is two thirds of the 33.1 mV that the samples show, so the model
misses part of the spread. We have not found which part.

Model sweeps
------------

``make sweeps`` runs the model's block simulations (``model_blocks`` in
``benches/records/records.toml``) at each corner and at -40, 0, 27 and 85 C, twelve runs, and then
``model/sweep.py`` solves the model over VBAT 3.0 to 3.6 V and loads of 60 to 150 ohm into
``build/model/sweep.csv``. All figures here come from the model, with the drawn blocks extracted in
its block runs. It ran on 2026-12-22, before the kick switch XM7 was lengthened from 4 um to 12 um.
That change moved the whole circuit's bias start at typical by 2 ns and its turn-on by 0.09 us
(failsafe_low, extracted core), so the sweeps were not repeated. The first attempt
failed at fast_hot at 0 C and 27 C, where the pump deck found no operating point with DRAIN starting
at VBAT. The deck now lets DRAIN rise from 0 V, and the second attempt ran at every point. It showed
the regulated drain flat against VBAT from 3.0 to 3.2 V, because the gate then sat below the lowest
GATE level of the regulator's table and the table was held at its edge. The table now starts at
1.0 V, and the figures below are from the third run.

.. list-table::
   :header-rows: 1

   * - Process
     - Regulated drain
     - Ripple, highest
     - Turn-on, longest
   * - typical
     - 1.543 to 1.610 V
     - 42.5 mV
     - 18.8 us
   * - slow_cold (ss, wcs)
     - 1.604 to 1.680 V
     - 40.6 mV
     - 28.6 us
   * - fast_hot (ff, bcs)
     - 1.481 to 1.540 V
     - 41.2 mV
     - 12.9 us

Each process row covers every temperature, VBAT and load of the sweep. The highest ripple comes at
150 ohm, where the pump's current pulses on the drain weigh most. The longest turn-on comes at 60 ohm and
VBAT = 3.6 V, where the switch must carry the most current before the drain falls halfway to 1.9 V. In
these sweeps VBAT acts through the switch's load line only, because the gate charge and the start
current are taken at each corner's own VBAT. The regulated drain stays inside 1.3 to 1.9 V at every
point. From -40 C to 85 C at VBAT = 3.3 V and 90 ohm the drain falls by 61 mV at typical, 69 mV at
slow_cold and 52 mV at fast_hot, above the plan's 50 mV for temperature. Over VBAT from 3.0 to 3.6 V it
moves by 2 mV at typical, and over the loads by 3 mV.

Ripple with a 0.2 ns step limit
-------------------------------

``benches/records/ripple_fine.sp`` is failsafe_low at typical with a 0.2 ns step limit and the
waveforms written on a 0.4 ns grid, up to 60 us and without the VBAT step (``signoff sim
benches/records/records.toml ripple_fine --corner typical --samples 0``, extracted core, run once on
2026-12-22, before XM7 was lengthened). It read a ripple of 17.8 mV peak to peak from 45 us to
60 us, against 16.4 mV from the same circuit with the benches' 1 ns step limit (``signoff sim
signoff/towdrive.toml failsafe_low --corner typical --samples 0``). The finer step adds about 1.4 mV,
well inside the 150 mV limit. The settled drain, turn-on time and ring frequency agree with the 1 ns run
within 2 mV, 0.01 us and 0.001 MHz. The CI benches have since moved to a 2 ns step limit, and
``doc/benches.rst`` gives the run that compares it with 1 ns.

Supply sequences
----------------

``benches/records/sequence2.sp`` loses VS and VH, or sags them, at times of their own and brings them
back in either order, from the standby operating point. ``make sequences`` runs it at typical through
``benches/records/run.sh`` (extracted core, every other block as its schematic). The four return cases
below ran on 2026-12-23 on the commit that moved the pump's STOP to the DRAIN side of its stage drivers.
Both supplies fall in 1 us at 5 us, and the first one comes back at 45 us and the other at 65 us.
"Held" is from 40 us after the loss to the later return, the follow time runs from the end of the later
return's edge to the drain's last crossing of 90% of VBAT (IN low) or 0.4 V (IN high).

.. list-table::
   :header-rows: 1

   * - Case
     - Drain held, highest
     - VH current while held
     - Follows IN after
     - Highest device voltage
   * - VH back first, IN low
     - 1.577 V
     - 0.35 uA
     - 0.71 us
     - 3.38 V
   * - VH back first, IN high
     - 1.577 V
     - 0.35 uA
     - 0.88 us
     - 3.47 V
   * - VS back first, IN low
     - 1.575 V
     - 0.11 uA
     - 0.70 us
     - 3.40 V
   * - VS back first, IN high
     - 1.575 V
     - 0.11 uA
     - 0.71 us
     - 3.51 V

In each case the switch stays on through the first return and follows IN within 1 us of the second.

VS sagging to half (0.6 V) from 5 us to 45 us with VH present and IN low starts the failsafe as a full
loss does: the drain is held at 1.575 V at most, 0.25 uA flows from VH, and the switch follows IN
0.31 us after VS is back. The same set holds a sag of VH to 60% with IN high and a 300 us ramp of VS
alone and of VH alone. In this run the VH sag gave no figure, because its deck measured a turn-on that
a switch already on with IN high never makes, and the two ramps ran past the 30 minutes then allowed
for the deck. The deck now lets those two measures fail and allows 90 minutes, but the three cases
were not run again, so they have no result yet.
