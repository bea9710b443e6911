Driver: gate left at 0.45 V after VH fell
=========================================

With IN high before the loss, GATE follows the falling VH down through the pull-up until VH is below a
threshold, so it is left near 0.45 to 0.9 V. A handover pull-down powered from GATE itself had too
little drive there: GATE stayed at 0.67 V at slow_cold, and the pull-up leaked GATE's charge into VH in
subthreshold.

Cause: the handover's gate could never rise above the gate voltage it was meant to discharge.

Fix: STORE, a diode-connected PMOS with 0.17 pF, keeps the peak of the last high GATE, and a weak PMOS
gated by VH passes that charge to the handover pull-down once VH is gone. FSEN clears it. GATE now
falls below 1 uV within about 0.3 us of VH crossing 50% at every corner of the driver block bench.

Two related fixes: the VMAX well switch is gated by GATE, so it can never pass charge from VMAX into a
dead VH, and PG and K are tied to ground while the handover is on, since the falling GATE coupled PG
to -0.14 V and gave the pull-up a subthreshold leak into VH.
