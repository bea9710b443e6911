Benches and figures
===================

Every sign-off bench is a plain ngspice deck in ``benches/`` that instantiates the top cell with a
real source impedance on each supply: VS and VH through 1 ohm, the drain through 90 ohm from VBAT, IN
from the kit's ``sg13g2_buf_1`` on VS. PGND and VSS return to ground through separate 0 V sources, so
the IP's own current is read apart from the load current.

Supply loss (failsafe_low, failsafe_high)
-----------------------------------------

The run starts from the standby operating point: VS, VH and VBAT are at their levels at t = 0, with IN
low or high, and ``.nodeset`` gives GATE, DRAIN, VCP, FSEN and NB their standby levels. There is no
power-up, so the bias starts from rest as it does after a long standby, and the bench can fail the
start-up. VS and VH then fall to 0 in 1 us at 5 us. In failsafe_low VBAT steps by 0.1 V at 60 us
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

Slow supply loss (slow_loss)
----------------------------

``slow_loss`` starts from the same standby operating point with IN low, and lets VS and VH decay
exponentially with a 300 us time constant from 5 us on, as decoupled rails do once their source has
gone. The run ends 60 us after VS falls through 0.4 V, and uses a 2 ns step limit because its figures
are a delay and a settled level, not ripple.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_on_us
     - from VS falling through 0.4 V to DRAIN first falling through the midpoint of VBAT and 1.9 V, or 0
       when DRAIN is already below that level as VS passes 0.4 V
   * - vs_at_on_v
     - VS at the moment DRAIN first falls through that level
   * - vd_min_v, vd_max_v
     - lowest and highest DRAIN over the last 15 us of the run

Switching and standby
---------------------

``switching`` powers the circuit at VS = 1.08 V and sends one IN pulse. t_on_ns and t_off_ns run from IN
crossing VS/2 to DRAIN crossing VBAT/2. vg_on_drop_v is VH less GATE, and vd_on_v is DRAIN, both at
1.7 us near the end of the pulse, so a gate that stops short of VH fails even when the delays are met.
The project's rows run it with VH at 3.0 V and at 3.6 V at every corner, because the level shifter's hv
pull-ups are strongest against the 1.08 V pull-downs at VH = 3.6 V. ``standby`` holds IN low for 15 us
and then high for 15 us, and takes the worse of the two static currents from the last 5 us of each.
With IN low it is every supply (the VSS and PGND returns). With IN high the switch channel carries the
load and shares PGND with the gate leakage, so it is the VSS return plus the VS and VH pin currents,
which counts some current twice. A project row also runs it with VBAT at 3.6 V above VH at 3.0 V, where
the PMOS gated by VH in the VH detector sees 0.6 V of drive. Both benches start from an operating point
with ``.nodeset`` on the standby levels.

Supply detectors (detect)
-------------------------

``detect`` runs the bias alone, four copies side by side, each loaded by the NB and PB units of the
other blocks, 0.1 pF on FSEN and 20 fF on HOLD. DRAIN comes from a source through 10 ohm. In two copies
VS, then VH, ramps from its corner level to 0 over 200 us from 10 us and back over 200 us from 220 us,
with the other supply present and DRAIN at VBAT. The other two copies repeat that, but DRAIN moves to
1.6 V between 212 us and 216 us, with the core running, as it would once the drain regulates. The ramps
are slow against the detectors, which answer within a few microseconds on their nanoamp currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - vs_fall_v, vh_fall_v
     - the supply where HOLD falls through DRAIN/2, DRAIN at VBAT
   * - vs_rise_v, vh_rise_v
     - the supply where HOLD rises through DRAIN/2, printed twice, first with DRAIN at VBAT and then
       with DRAIN at 1.6 V

The falls are only made from VBAT. A drain at 1.6 V with both supplies present and the core off does not
occur, and the VS pull-up has almost no drive there. A HOLD edge that is not found ends the run with
exit code 1. A run takes about 20 CPU seconds.

Every whole-circuit bench sets ``rshunt=1e12``, 1 Tohm from every node to ground, which the standby
operating point needs. That current returns to ground outside the VSS pin that the current
figures read.

Device terminal voltages
------------------------

failsafe_low, failsafe_high and switching check the voltages across every MOS device of the circuit.
For each device we take the largest magnitude over the run of Vgs, Vgd and Vds and of the gate, drain
and source to the bulk (the n-well of a PMOS), at the simulator's own time points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - device_hv_v
     - largest terminal voltage of any hv device (``sg13_hv_nmos``, ``sg13_hv_pmos``)
     - 3.6 V, the top of the VH and DRAIN range
   * - device_lv_v
     - largest terminal voltage of any lv device (``sg13_lv_nmos``, ``sg13_lv_pmos``)
     - 1.32 V, the top of the VS range

The device list is read from the schematic. ``benches/device_voltage.py`` follows the hierarchy of
``cells/*.spice`` down from ``towdrive`` and writes two includes. ``benches/device_save.inc`` saves every
net on a MOS terminal, and ``benches/device_check.inc`` runs in the control block right after ``run``.
The check measures each pair of nets that some device has across two of its terminals once, so 160
devices give 274 pairs. Both includes are committed, and a test fails when they no longer match the
cells, so after any change in ``cells/`` they must be written again::

   build/venv/bin/python3 benches/device_voltage.py

The kit's ``sg13g2_buf_1`` that drives IN and the replica NMOS of the failsafe benches belong to the
benches, not to the circuit, and are not checked. The extracted ring, pump and regulator keep their
schematic net names, so the same nets are probed on the schematic and on the extracted layout. A net
missing from a run leaves its pair unmeasured, and the check then ends ngspice with exit status 1 before
it prints the figures.

Each run folder also gets ``device_voltage.txt`` with one row per net pair and device kind, worst first.
A row holds the peak voltage, the last time it is reached, the kind, the two nets, and every device with
the terminals it has across them. For example, a ``signoff sim`` run of switching at typical with VH = 3.6 V
starts with::

   5.29726 1.75086E-06 hv vh xdut.xbias.gated xdut.xbias.xm7(gd)

Rows of the supply pairs read up to about 2 mV above the supply, from ringing through the 1 ohm
source. The check adds 1 to 2% of CPU time to a failsafe_low run and a 28 kB report to its 16 MB run
folder. Two runs with the check took 318 s and 321 s of user time against 314 s without it, each a
``signoff sim`` at typical with the extracted core.

Block benches
-------------

``benches/blocks/`` holds each block's own bench with bench-side stand-ins for its neighbours: an ideal
PTAT current into unit NB and PB diodes for the bias, bench sources for A and AB, and the ring's
schematic for the pump's phases. The drawn blocks' benches belong to their own analog configurations
and run on the extracted layout, each with one row:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Row
   * - ``signoff/ring.toml``
     - ring alone at DRAIN = 1.6 V and 3.6 V, PHI and PHIB loaded with the pump's driver gates
     - ``ring_frequency_block``, the higher of the two frequencies, at most 5 MHz
   * - ``signoff/pump.toml``
     - pump alone at DRAIN = 1.3 V, GATE held at 1.9 V through 1 kohm with 10 pF, phases from the ring
     - ``vcp_headroom_block``, VCP above GATE, at least 0.3 V
   * - ``signoff/regulator.toml``
     - static transfer, closed loop on a switch with a 0.1 V VBAT step, and leakage with the bias off
     - ``v_reg_block``, the drain level where I_DIS equals I_CH, 1.47 to 1.73 V

``make blocks CORNER=slow_cold`` runs every block bench at one corner, the drawn ones through their own
configuration and the bias, driver and level shifter through ``benches/records/records.toml``.

Runs outside CI
---------------

``make records`` and ``make crossings`` run the benches that are too long for CI or that are run once,
each in its own copy of the tree under ``build/records``. Their results are kept in doc/records.rst.

Model (model)
-------------

``model`` is a command bench, ``python3 model/bench.py``. It simulates the blocks behind the behavioural
model at the corner (switch, regulator with a real bias, bias start, and bias with ring and pump held at
the regulation point), solves the model, and then runs one supply loss of the whole circuit with IN low
and no VBAT step for 50 us. vd_transistor_v is the mean drain from 40 us to 50 us and vd_model_v the
model's regulated drain, and vd_error_mv is their difference. ``doc/model.rst`` gives the equations and
the other figures. The bench exits non-zero when any of its simulations fails or leaves a table that
cannot be read.
