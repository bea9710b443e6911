Runs outside CI
===============

These runs are too long for CI or are made once. Each ran on its own copy of the tree, started by
``benches/records/run.sh`` through ``make records`` or ``make crossings``, with the ring, pump and
regulator simulated from their extracted layout and every other block as its schematic. Figures are
from the runs of 2026-12-22 named below.

Start-up without the kick capacitors
------------------------------------

``make records`` deletes XC1 and XC2 from the bias in its copy, so only the static start-up is left.
This is the test of the design review's R9.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
   * - failsafe_low, kick capacitors removed
     - slow_cold
     - NO_KICK_RESULT
   * - slow_loss, kick capacitors removed
     - slow_cold
     - NO_KICK_SLOW_RESULT

VBAT drop of 0.4 V in failsafe
------------------------------

``vbat_drop`` is failsafe_low with the 60 us VBAT step made 0.4 V downward, run at fast_hot (R14).
VBAT_DROP_RESULT

Slow VBAT rise with VS and VH dead
----------------------------------

``slow_rise`` ramps VBAT from 0 to 3.0 V in 1 ms at slow_cold with VS, VH and IN at 0 (R10).
SLOW_RISE_RESULT

Crossings
---------

The locked corners pair slow with cold and fast with hot. ``make crossings`` runs failsafe_low,
failsafe_high and switching at the other two pairings, with each corner's supplies and the temperature
swapped (``--at temp=85`` on slow_cold, ``--at temp=-40`` on fast_hot).

CROSSINGS_RESULT
