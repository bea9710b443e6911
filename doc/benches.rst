Benches and figures
===================

Every sign-off bench is a plain ngspice deck in ``benches/`` that instantiates the top cell with a
real source impedance on each supply: VS and VH through 1 ohm, the drain through 90 ohm from VBAT, IN
from the kit's ``sg13g2_buf_1`` on VS. PGND and VSS return to ground through separate 0 V sources, so
the IP's own current is read apart from the load current.

Supply loss (failsafe_low, failsafe_high)
-----------------------------------------

The run starts with a power-up: VS and VH rise in 1 us, VBAT from 1 us to 2 us, with IN low or high
from the start. VS and VH then fall to 0 in 1 us at 5 us. In failsafe_low VBAT steps by 0.1 V at 60 us
(up at typical and slow_cold, down at fast_hot) and the run ends at 75 us. failsafe_high ends at 60 us.
The step limit is 1 ns and the waveforms are written on a 2 ns grid, from which
``benches/failsafe_post.py`` takes the figures. Times count from VS falling through 50% unless
said otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_on_us
     - DRAIN first falls through the midpoint of VBAT and 1.9 V, the top of the window
   * - t_settle_us
     - last time before 60 us that DRAIN is outside 1.3 to 1.9 V
   * - vd_min_v, vd_max_v, ripple_mv
     - lowest and highest DRAIN from 45 us to 60 us, and their difference
   * - ring_mhz
     - highest single-cycle frequency of PHI after the loss, from rising crossings of DRAIN/2
   * - vg_max_v, vcp_max_v
     - highest GATE and VCP in the whole run
   * - i_drain_ua
     - current out of the VSS pin less the current into VS and VH, mean from 45 us to 60 us. By
       Kirchhoff's law this is I(VBAT) less I(PGND), read without subtracting two 19 mA currents.
   * - bias_start_us, bias_na
     - current of a unit NMOS on NB in the bench: first time above 100 nA counted from VS falling through
       90% (the start of the loss), and mean from 45 us to 60 us. The VS hold-off lets go near an hv
       threshold, which at slow_cold lies above VS/2, so the bias can start just before VS crosses 50%.
   * - overshoot_ratio
     - after the VBAT step, DRAIN averaged over one ring period: the largest deviation of the other sign
       from its final value, over the first deviation (0 when it never crosses over)
   * - i_vh_ua
     - largest ring-period average of the current into the VH pin, from 2 us after the loss. The average
       shows a DC path into VH and drops switching spikes through the 1 ohm source.
   * - stress_v
     - largest voltage between any two of the listed nets at one time. It bounds the voltage across any
       device on those nets, and can exceed it, since the two nets need not share a device.

Switching and standby
---------------------

``switching`` powers the circuit at VS = 1.08 V and sends one IN pulse. t_on_ns and t_off_ns run from IN
crossing VS/2 to DRAIN crossing VBAT/2. ``standby`` holds IN low for 15 us and then high for 15 us,
and takes the worse of the two static currents from the last 5 us of each. With IN low it is every
supply (the VSS and PGND returns). With IN high the switch channel carries the load and shares PGND
with the gate leakage, so it is the VSS return plus the VS and VH pin currents, which counts some
current twice. Both benches start from an operating point with ``.nodeset`` on the standby levels.

All four benches set ``rshunt=1e12``, 1 Tohm from every node to ground, which the operating point and the
start of the power-up need. That current returns to ground outside the VSS pin that the current
figures read.

Block benches
-------------

``benches/blocks/`` holds each block's own bench with bench-side stand-ins for its neighbours (an ideal
PTAT current for the bias, bench sources for A and AB, a 1 uA source for I_CH). ``make blocks`` runs them
at one corner. They are run while designing and are not part of the sign-off.
