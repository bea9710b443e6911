The released circuit in the supply-sequence benches
===================================================

The benches vs_loss, vh_loss and slow_loss_high were first run on the released circuit, at typical and
with the extracted core unless said otherwise. They show the faults that the review of the released
circuit found, and the project's rows on them stand in signoff/pending until the circuit is mended.

.. list-table::
   :header-rows: 1

   * - Run
     - What happened
   * - vs_loss, IN low before
     - The failsafe never started. The drain stayed at 3.30 V for the whole VS loss, so the post script
       found no turn-on and the run gave no figure.
   * - vs_loss, IN high before
     - The switch stayed on from VH at 0.23 V and every row was met.
   * - vh_loss at typical, slow_cold and fast_hot
     - GATE fell to 0 and the drain sat at VBAT (3.30, 3.00 and 3.60 V) until VH came back. No
       settling was found. The falling VH pulled the start-up well WEAK to -1.46, -2.27 and -1.01 V,
       which put 4.14, 3.97 and 4.30 V across XBIAS.XS1. At fast_hot the VH rise lifted KICK to 3.65 V
       above NB.
   * - slow_loss_high
     - The drain passed 1.9 V at 276 us, FSEN rose at 316 us, and the drain was still at 3.0 V when the
       run ended at 395 us. That is 118.3 us above 1.9 V. WEAK reached -0.65 V at 85 us.

The device rows also found kicks above DRAIN in the short benches. The IN edge lifts the pump's node BG
to 3.87 V at fast_hot in switching and standby, and to 3.85 V in standby with VBAT at 3.6 V over VH at
3.0 V at typical. The switching run lasts 3 us, so its last 10 us are the whole run, and the IN edges
count against the 3.6 V limit there (3.65 V on XBIAS.XM7 at typical with VH at 3.6 V).

One trap came up while writing the device report. ngspice takes a bare ``>`` or ``>>`` on a ``shell``
line as its own output redirection, so ``shell sort ... >> device_voltage.txt`` left the file empty and
printed the rows into the log. The check now runs such lines as ``shell sh -c "..."``.
