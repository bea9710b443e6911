Driver: failsafe cut by switching
=================================

The released driver kept its pull-down off in failsafe with one NMOS on FSEN at the pull-down's gate
node ND, against the pre-driver PMOS XD1P on VH. FSEN sits at DRAIN level, so with VH present XD1P
(source at VH) won. Nothing at all cut the pull-up. In the driver block bench at typical (schematic),
case (a), with VH present, VS lost and IN low, GATE stayed at 0.2 mV after FSEN rose and 54 uA flowed
from VH, with FSEN at 1.3 V. The bench stops there, because GATE never comes up for the return. Run on
past that stop, the same bench showed the other two faults. In case (b), a 300 us decay with IN high,
GATE sat 4 mV above VH at 399 us (0.89 V) and 1.0 uA of I_CH flowed into VH. In case (c), VH rising to
3.6 V with FSEN high lifted GATE by 2.0 V and drew 4.0 uA from VH.

Fix: a latch on VMAX keeps a copy of FSEN (CUT), set by FSEN and cleared by HOLD, the bias's
both-supplies-present signal. CUT opens a series PMOS in each pre-driver and pulls the pre-driver
outputs low, so the pull-down's gate sits at ground and the pull-up's gate at VMAX, for any VH between
0 and 3.6 V. The latch draws no static current and has long pull-ups, because FSEN and HOLD are only
1.3 V in regulation. With the switch on in normal mode HOLD is near 0.3 V, and the cleared latch holds
itself.

The first cut sat on the supply side of each pre-driver PMOS. Its channel then fell with ND as the cut
opened and pulled the floating A (VS absent) 60 mV below ground at fast_hot, 3.66 V under VH, in case
(a) of the block bench. The cuts now sit on the output side, and A moves about 8 mV there, with 7 mV
more from the VS fall through the level shifter.

Driver block bench, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - (a) FSEN to GATE at 1 V, us
     - 11.9
     - 12.9
     - 11.2
   * - (a) VH current, uA
     - -0.0008
     - -0.0012
     - -0.00002
   * - (a) HOLD to GATE on, us
     - 0.041
     - 0.049
     - 0.032
   * - (b) GATE at 399 us, V (VH)
     - 1.520 (0.887)
     - 1.618 (0.806)
     - 1.412 (0.968)
   * - (c) GATE excursion on the VH rise, mV
     - +6.0, -1.9
     - +5.8, -0.4
     - +5.1, -4.7
   * - (c) VH current, uA
     - 0.0003
     - 0.0003
     - 0.0007
   * - (d) HOLD to drain off, us
     - 0.017
     - 0.024
     - 0.009
   * - handover, VH at 50% to GATE at 0.7 V, us
     - 0.30
     - 0.27
     - 0.33

The whole-circuit failsafe benches are unchanged within 1 us (failsafe_low turns on at 14.9 us at
typical, 20.4 us at slow_cold and 11.2 us at fast_hot, schematic driver and extracted core). With the
released bias HOLD is only the VS hold, so the VS-only and VH-only losses run on the block bench alone.

Left open: in case (a) at fast_hot A rests about 12 mV below ground, so XD1P reads 3.61 V over the
last 10 us. A is a floating node of the level shifter while VS is absent.
