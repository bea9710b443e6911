CPU time of the whole-circuit benches
=====================================

CI spends most of its 227 CPU minutes in the whole-circuit benches, and we looked for time that these
runs spend on nothing a row reads. Every bench was run once at typical with ``signoff sim ... --corner
typical --samples 0 -j 1``, at most three simulations at a time, and the runs are kept in
``/work/runs/ci`` under the names below.

Where the time goes
-------------------

A failsafe_low run at typical (``prof_fl``, the bench's own deck with ``rusage``) took 242 CPU seconds,
of which 189 s were device loads, 34 s matrix factoring and 10 s solving, over 53626 time points
(6324 of them rejected) at 3.2 iterations each. The device-voltage check took 1.1 s and the
``linearize`` and ``wrdata`` after it 0.2 s. In slow_loss (``prof_sl``) the check took 3.4 s of 840 s.
Nearly all of the time is the transient itself, so only fewer time points can save much.

The save list costs little. ``build/device_save.inc`` holds every net that the device check reads,
and the bench's own ``.save`` lines add only the sources and a few nets that are in that list
already. The pump nets that ``failsafe.txt`` carries are read by no post script or plot, but they
are saved for the check anyway, so dropping them would only shorten the file.

Where the steps are spent (``exp_fl_raw``, the raw time points of failsafe_low at typical):

.. list-table::
   :header-rows: 1

   * - Span
     - Steps
     - Mean step
     - Steps at the 2 ns limit
   * - 0 to 5 us, standby
     - 2506
     - 2.00 ns
     - 100%
   * - 6 to 20 us, start and turn-on
     - 7478
     - 1.87 ns
     - 92%
   * - 20 to 75 us, regulated
     - 36812
     - 1.49 ns
     - 67%

Changes
-------

The IN-high runs of vs_loss and vh_sag keep the switch on from VH, and the ring never starts in them
at any corner. They ran 33269 steps at the 2 ns limit with nothing switching. vs_loss now takes a
20 ns limit and vh_sag 10 ns in those runs only (``new_vs_loss_*``, ``new_vh_sag_*`` against
``base_vs_loss*``, ``base_vh_sag*``). At 20 ns vh_sag moved its ripple by 1.6 mV at fast_hot
(``new_vh_sag_fast_hot``), because the window ends on the drain's first dip as VH comes back. At 10 ns
(``try_vh_sag_fast_hot_10n``) it moved by 0.42 mV, and every other figure of these runs at the three
corners by less than 0.3% of its limit span.

CPU seconds of one run at typical, from ``/usr/bin/time`` around ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - slow_loss
     - 911
     - 911 (unchanged)
   * - slow_loss_high
     - 615
     - 615 (unchanged)
   * - failsafe_low
     - 292
     - 292 (unchanged)
   * - failsafe_high
     - 199
     - 199 (unchanged)
   * - vs_loss, IN low
     - 212
     - 173 (same run)
   * - vs_loss, IN high
     - 101
     - 11
   * - vh_loss
     - 207
     - 184 (same run)
   * - vh_sag, IN low
     - 203
     - 162 (same run)
   * - vh_sag, IN high
     - 106
     - 25

The IN-low runs and vh_loss step exactly as before, with the same time points and figures
(``final_*_typical``), so their two columns show the spread between runs on a shared machine. The
sequence waveforms stay on a 4 ns grid in every run, written as twice the smaller of the step limit
and 2 ns. A grid written as ``4n`` moved the IN-low runs' steps by rounding and their ripple by up to
0.19 mV.

Over the three corners this saves about 8 CPU minutes a CI run, which leaves CI well above its 180
minutes. The wall time is set by slow_loss at fast_hot, which none of this shortens.

Tried and not kept
------------------

* slow_loss on a 20 ns step limit (``exp_sl_20n``). Before the monitor trips, 0 to 125 us took a
  quarter of the steps, but in the regulated part the solver then grew its steps between ring edges
  and had them rejected, 54422 rejections against 41066. The run took 864 CPU seconds against 840 s.
  ngspice has no step limit that changes with time, so the standby stretch of the slow decays (about
  140 us at 5 ns) stays.
* The sequence benches with the loss at 1 us instead of 5 us, and the return and the end of the run
  moved with it (``pre5_vs0_*`` against ``pre1_vs0_*``, and ``pre1_*_typical``). The standby operating
  point is at rest within 0.5 us, and every figure moved by less than 0.5% of its limit span, but the
  runs lost only 5% of their time points and 3% of their CPU time, because the standby steps converge
  in few iterations. The 5 us also give a new supply monitor room to settle from its operating point,
  so the change was not worth that risk. The failsafe benches spend 2506 of their 53626 time points
  before the loss, and were left as they are for the same reason.
