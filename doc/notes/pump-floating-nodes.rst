Pump: X and LIMS left above VBAT after edges
============================================

In normal mode two pump nodes sat between two off devices. X, the output of the I_CH mirror, lies
between XMO1/XMO2 (off with NB at 0) and the blocking switch XMB (off with BG at VHI). LIMS, the middle
of the limiter's pull-up, lies between XMQ1 (off with PB at DRAIN) and XMQ2 (off with LIM at DRAIN).
Both followed their neighbours through junction and overlap capacitance on every edge and came back
only by leakage, so the device rows over the last 10 us of a run caught them just outside the rails.
The runs below are at fast_hot (VBAT at 3.6 V) on the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settled figure
     - Where
   * - switching, VH 3.0 V
     - 3.60013 V
     - GATE to X across XMB. After the off edge VCP recharged from 3.39 V to VBAT, X rode up to 0.9 mV
       above it and was still 0.14 mV above 3.6 V at 6 us, with GATE at 0
   * - vs_loss, IN low
     - 3.60015 V
     - GATE to X across XMB after VS was back, and 3.60014 V from LIMS to LIMB across XMQ2

Fix
---

XMXT, a 2 um long PMOS, ties X to VCP. Its gate BGB comes from an inverter of BG on VHI (XMGN,
XMGP). In normal mode BG is at VHI and BGB at ground, so X sits at VCP, where it was before a failsafe
anyway. In failsafe XMBN pulls BG down and BGB rises to VHI, which is never below VCP, so XMXT is off
and I_CH is not touched. XMQH, a PMOS on FSEN like XMLP, ties LIMS to LIM, so XMQ2 has no gate drive at
all in normal mode. With FSEN at DRAIN in failsafe it is off. Neither tie carries DC current.

What did not work:

.. list-table::
   :header-rows: 1

   * - Tried
     - Run
     - Result
   * - LIMS held at DRAIN by a PMOS on FSEN
     - switching, fast_hot, schematic core
     - LIM lags a rising DRAIN behind XCL. On the off edge LIMS ran ahead of it, XMQ2 pulled LIMB to
       3.3 V, STOP fell, and the stage driver lifted T1 to 3.94 V
   * - X and LIMS grounded by NMOS switches on BG, 0.5 by 0.6 um
     - vs_loss, IN low, fast_hot, extracted
     - BG falls in about 4 ns at the start of a failsafe. Through XMB's overlap and the switch's own
       channel it kicked X to -0.30 V, which is 3.84 V under VCP across XMO1 and XMO2, and LIMS to
       -0.12 V. The run also stopped with "timestep too small" at 19 us, where the drain returns to
       VBAT and the failsafe restarts
   * - The same switches 2 um long
     - same
     - X went to -0.46 V, 4.01 V across XMO1
   * - The 0.6 um switches with a 4 by 4 um PMOS gate capacitor from X to VCP
     - same
     - X went to -0.13 V, 3.666 V across XMO1, too close to 3.7 V
   * - X and LIMS tied to FSEN by NMOS switches on BG
     - switching, VH 3.0 V, fast_hot, extracted
     - With IN high DRAIN is at 0.3 V and nothing holds FSEN low. GATE charged FSEN through XMB and
       the switch, FSEN cut the driver, GATE sagged to 2.69 V and the off delay was 11.7 us
   * - XMXT 0.5 um long
     - vs_loss, IN high, typical, extracted
     - The operating point did not converge. At 2 um it converges at all three corners, and with VBAT
       and VH each at 3.0 and 3.6 V

After the fix
-------------

The same benches on the extracted core with the fix, against the same runs without it:

.. list-table::
   :header-rows: 1

   * - Bench and corners
     - Settled figure
     - Highest pump device in the run
   * - switching, all three corners, VH 3.0 and 3.6 V
     - at most 3.6 V
     - 3.650 V on XMBN at fast_hot (3.655 V before)
   * - vs_loss, all three corners, IN low and high
     - at most 3.6 V
     - 3.663 V on XMD1D at fast_hot (3.661 V before)
   * - failsafe_high, fast_hot
     - 2.669 V
     - 3.658 V on XMD1D (3.656 V before)

failsafe_low at typical kept its figures: switch on at 15.78 us (15.80 us before), drain 1.559 to
1.575 V (the same), ripple 16.0 mV (16.2 mV) and 11.6 uA from the drain (11.8 uA). The standby current
at typical stayed at 4.57 nA with IN low and 2.88 nA with IN high. In the pump's own bench (extracted,
DRAIN 1.3 V, GATE 1.9 V) I_CH is unchanged to 0.1 nA at every corner, and the pump draws 5.07 uA from
DRAIN at typical instead of 5.03 uA.
