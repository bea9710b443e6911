Benches and figures
===================

Every sign-off bench is a plain ngspice deck in ``benches/`` that instantiates the top cell with a
real source impedance on each supply: VS and VH through 1 ohm, the drain through 90 ohm from VBAT, IN
from the kit's ``sg13g2_buf_1`` on VS. PGND and VSS return to ground through separate 0 V sources, so
the IP's own current is read apart from the load current.

Supply loss (failsafe_low, failsafe_high)
-----------------------------------------

The run starts from the standby operating point: VS, VH and VBAT are at their levels at t = 0, with IN
low or high. ``.nodeset`` gives GATE, DRAIN, VCP, FSEN and NB their standby levels, and ``.ic``
(without uic) holds HOLD, PB and the driver's latch nodes CUT and CUTB at theirs while the operating
point is solved, with 500 Newton iterations allowed. There is no
power-up, so the bias starts from rest as it does after a long standby, and the bench can fail the
start-up. VS and VH then fall to 0 in 1 us at 5 us. In failsafe_low VBAT steps by 0.1 V at 60 us
(up at typical and slow_cold, down at fast_hot) and the run ends at 75 us. failsafe_high ends at 60 us.
The step limit is 2 ns and the waveforms are written on a 4 ns grid, from which
``benches/failsafe_post.py`` takes the figures. The plan asked for 1 ns. A failsafe_low run at typical
(extracted core) read a ripple of 17.66 mV at 2 ns against 17.71 mV at 1 ns, the same turn-on to
0.01 us and an overshoot ratio of 0.062 against 0.060, in 174 CPU seconds instead of 278. Times count from VS falling through 50% unless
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

Turn-on and relapse
-------------------

The switch counts as on while DRAIN is below the turn-on level, the midpoint of VBAT and 1.9 V (2.6 V
at typical), which ``turn_on_level`` in ``benches/waveforms.py`` holds for both post scripts. In the
supply-sequence benches the turn-on is DRAIN's first fall through that level after the loss. A drain
that is already below the level at the loss and still below it at the return, without falling through
it in between, has been on throughout, and its turn-on is the loss itself. That is the IN-high case
where the driver holds the switch on from VH. A drain that is above the level at the return, or never
falls through it, gives no turn-on, and every figure that needs one fails.

relapse_count is the number of times DRAIN rises back through the turn-on level after the turn-on, until
the lost supply starts to return (until the end of the run in the slow decays). Its rows allow 0. A rise
counts only once DRAIN has fallen 0.1 V under the level since the turn-on or since the last rise that
counted. That is more than half the 150 mV ripple limit, so ripple on a falling edge is not taken for a
relapse. The vs_loss run at fast_hot with IN low shows why. Its drain falls to 2.22 V, climbs back to
VBAT and falls again, and a ripple crest lifts it back over the level on that second fall by 0.4 mV for
about 2 ns, which without the margin would count twice. We count crossings rather than read the highest
drain after the turn-on, because a drain that falls steadily through the level has its highest later
sample just under the level. Such a figure read 0.000 and 0.001 V under the level in slow_loss at
typical and slow_cold, and it would show no margin in any run. A drain that falls part way, climbs back
to VBAT and only then regulates counts 1, and so does one that goes back above the level and stays
there. A drain that never gets 0.1 V under the level gives no figure.

Slow supply loss (slow_loss)
----------------------------

``slow_loss`` starts from the same standby operating point with IN low, and lets VS and VH decay
exponentially with a 300 us time constant from 5 us on, as decoupled rails do once their source has
gone. The run ends 60 us after VS falls through 0.4 V, and uses a 5 ns step limit because its figures
are a delay and a settled level, not ripple. At typical and slow_cold a 5 ns run (``signoff sim``,
extracted core, commit b67537d with the 5 ns step) read the settled drain within 0.5 mV of the 2 ns runs of the first
clean-clone CI run of 18c3325, in about 60% of their time. The two commits differ by the pump's
stage-driver order and the VHB capacitor, neither of which sets the settled drain. The deck writes
its waveforms on a 5 ns grid and ``benches/sequence_post.py`` takes the figures from them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_on_us
     - from VS falling through 0.4 V to DRAIN first falling through the midpoint of VBAT and 1.9 V, or 0
       when DRAIN is already below that level as VS passes 0.4 V
   * - vs_at_on_v
     - VS at the moment DRAIN first falls through that level
   * - relapse_count
     - rises of DRAIN back through the turn-on level after its first fall, to the end of the run
   * - vd_min_v, vd_max_v
     - lowest and highest DRAIN over the last 15 us of the run

One supply lost or sagged and returned (vs_loss, vh_loss, vh_sag)
-----------------------------------------------------------------

These three benches share ``benches/sequence.inc``. They start from the same standby operating point
as the failsafe benches, with the same ``.nodeset`` and ``.ic``. One supply falls in 1 us at 5 us to
the level that the deck sets (``vs_low`` or ``vh_low``) while the other stays at its corner level, and
it comes back in 1 us from 50.5 us, so one run covers a loss and the return that follows it. The run
ends at 66.5 us with a 2 ns step limit (the deck parameter ``step_limit``), as in the failsafe benches,
and ``benches/sequence_post.py`` takes the figures from waveforms written on a 4 ns grid.

The loss is the supply falling halfway to its lowest level (50% for a supply lost to 0), and the
return starts where it rises back through 1% of its drop. The return is read that close to the
bottom because with IN high a sagged VH drives GATE directly, and the drain follows VH as soon as it
moves. The window before the return runs from 40 us after the loss, where every corner that meets its
settle row has settled, to the return, which leaves 5.01 us. An earlier window of 34 to 44 us caught
the settling tail at fast_hot, where vs_loss read a ripple of 116.6 mV and an undershoot as its lowest
drain. Five microseconds hold at least seven periods of the slowest ring and more than one period of
the regulation loop, and the post script fails the window figures when the return leaves less than
that after the limit. The window was kept short because the regulated stretch is the costly part of
a run. A vs_loss run at typical with IN low took 187 CPU seconds against 163 s for the earlier 60 us
run, with both runs started together, and a 10 us window (a run of 71.5 us) took 185 s against 140 s in
another such pair.

The runs with IN high in vs_loss and vh_sag use a larger step limit (20 ns and 10 ns), because the
switch stays on from VH and the ring never starts at any corner, so nothing in them needs 2 ns. They
take about 11 s and 25 s at typical instead of about 100 s. In the runs of the note on the CPU time of
the whole-circuit benches (extracted ring, pump and regulator, the rest schematic), every figure of
those runs at the three corners came within 0.42 mV (a ripple of vh_sag) of the 2 ns runs. vh_sag at
20 ns moved its ripple by 1.6 mV at fast_hot, on the drain's first dip as VH comes back inside the
window. The waveforms stay on the 4 ns grid. The post script counts PHI's cycles in these runs and
fails the run if the ring runs after all (more than two rising edges), because the long step limit
would then hide what the ring does.

``vs_loss`` loses VS with VH present, and runs with IN low and with IN high before the loss (the
parameter ``in_before``). With IN high the driver may instead hold the switch fully on from VH, so the
window then reads the on-state drain, about 0.2 to 0.3 V, with a ripple near 0. The project's rows
hold the window to 1.3 to 1.9 V with IN low only. ``vh_loss`` loses VH with VS present and IN high,
where only the drain-fed section can hold the switch on. Its VH rise is also the edge that the device
rows check for kicks above DRAIN, and the run's last 10 us start 5 us after it.

``vh_sag`` lets VH sag to 1.65 V with VS present and hang there, 0.15 V under the lowest VH detect
level that the detect rows allow, with IN low and with IN high. With IN low the drain-fed section must
turn the switch on and regulate. With IN high the driver may keep GATE at the low VH as long as that
holds DRAIN at 1.9 V or less, and otherwise the drain-fed section must take over. Its rows therefore
hold the window to 1.3 to 1.9 V with IN low and to at most 1.9 V with IN high. The current into
the VH pin is held to 1 uA with either input, as in vs_loss.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_on_us
     - from the loss to the turn-on, so 0 for a switch that stays on from VH
   * - relapse_count
     - rises of DRAIN back through the turn-on level after the turn-on, until the return starts
   * - vd_peak_v (vs_loss)
     - highest DRAIN from its first fall below 1.9 V (or from the loss, when it is already below) until
       the return starts, so a drain that climbs back over 1.9 V while VS is away fails
   * - t_settle_us
     - from the loss to the last time DRAIN is outside 1.3 to 1.9 V before the return. It is made where
       the drain must regulate, which is with IN low and in vh_loss, and not where the switch may be
       held on from VH (vs_loss and vh_sag with IN high).
   * - vd_min_v, vd_max_v, ripple_mv
     - lowest and highest DRAIN in the window, and their difference
   * - i_vh_ua (vs_loss, vh_sag)
     - current into the VH pin averaged over one ring period, largest magnitude in the window. With
       no ring running (switch held on from VH) it is the mean over the window.
   * - t_drain_follow_us, t_fsen_low_us, t_follow_us
     - from the returning supply reaching its range minimum (VS 1.08 V, VH 3.0 V) until DRAIN stays
       above 90% of VBAT (IN low) or below 0.4 V (IN high) to the end of the run, until FSEN stays
       below 10% of VBAT, and the later of the two. Each reads 0 when the condition already holds.
   * - i_static_na
     - static current over the last 3 us, as in standby: the VSS and PGND returns with IN low, the VSS
       return and the VS and VH pins with IN high

Slow supply decay with IN high (slow_loss_high)
-----------------------------------------------

``slow_loss_high`` is slow_loss with IN high. It starts from the IN-high standby state, switch on from VH
and DRAIN near 0.3 V, and has the same decay, run length and 5 ns step limit. Its waveforms are written
on a 5 ns grid. Its time above 1.9 V read 2.153 us at typical against 2.154 us at 2 ns in the same pair
of runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - t_high_us
     - total time that DRAIN spends above 1.9 V over the whole run, each crossing interpolated. The run
       starts 5 us before the decay with the switch on, so this counts from the start of the decay.
   * - relapse_count
     - rises of DRAIN back through the turn-on level after its first fall, to the end of the run. A
       drain that never rises above the level has been on throughout and counts 0.
   * - vd_min_v, vd_max_v
     - lowest and highest DRAIN over the last 15 us of the run

A figure that cannot be made (a crossing that is never found, a drain still outside its range at the
end) is reported by name, the post script prints every other figure, and it exits with status 1.

Switching and standby
---------------------

``switching`` powers the circuit at VS = 1.08 V and sends one IN pulse. t_on_ns and t_off_ns run from IN
crossing VS/2 to DRAIN crossing VBAT/2. vg_on_drop_v is VH less GATE, and vd_on_v is DRAIN, both at
1.7 us near the end of the pulse, so a gate that stops short of VH fails even when the delays are met.
The run goes on to 16 us, so that the device check's last 10 us see the settled off state. At
fast_hot the pump's nodes (VCP, VHI and the flying capacitors' tops) recharge to VBAT = 3.6 V from about
20 uV above it for some 4 us after the off edge, so a shorter tail reads 3.60002 V there.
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

``detect`` runs the supply monitor with the bias, eight copies side by side, each loaded by the NB and
PB units of the other blocks, 0.1 pF on FSEN and 20 fF on HOLD. DRAIN comes from a source through
10 ohm. In two copies VS, then VH, ramps from its corner level to 0 over 200 us from 10 us and back
over 200 us from 220 us, with the other supply present and DRAIN at VBAT. Two more copies repeat that,
but DRAIN moves to 1.3 V between 212 us and 216 us, with the core running, as it would at the bottom
of the regulation window. The ramps are slow against the detectors, which answer within a few
microseconds on their nanoamp currents.

A second run of the same deck measures the detect time. The last four copies start with both supplies
at their range minimum (VS 1.08 V, VH 3.0 V), and one supply steps in 1 us, from 10 us, to 0.1 V under
the level that the first run found at that corner, with DRAIN at VBAT or held at 1.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - vs_fall_v, vh_fall_v
     - the supply where HOLD falls through DRAIN/2, DRAIN at VBAT
   * - vs_rise_v, vh_rise_v
     - the supply where HOLD rises through DRAIN/2, printed twice, first with DRAIN at VBAT and then
       with DRAIN at 1.3 V
   * - vs_hysteresis_v, vh_hysteresis_v
     - the lower of the two returns less the fall
   * - vs_time_us, vh_time_us
     - from the start of the step to HOLD through DRAIN/2, DRAIN at VBAT
   * - vs_time_1v9_us, vh_time_1v9_us
     - the same with DRAIN at 1.9 V

The falls are only made from VBAT. A HOLD that never falls during a ramp prints the ramp's bottom (0 V)
as its level, and one that never returns prints the ramp's top, so the row fails rather than the run.
A missing return also sets that supply's hysteresis to 0. A step whose HOLD has not fallen 30 us after
the step prints 30 us, a lower bound that fails both time rows. A run takes about 85 CPU seconds. In the clean-clone CI run of
f2c3972 signoff noted that the detect bench's operating point converged only by ngspice's transient
fallback, so a node may start unsettled. The ramps start 10 us in and the steps 10 us in, which has not
been shown to be enough for every node of the monitor.

Every whole-circuit bench sets ``rshunt=1e12``, 1 Tohm from every node to ground, which the standby
operating point needs. That current returns to ground outside the VSS pin that the current
figures read.

Device terminal voltages
------------------------

Every whole-circuit bench (failsafe_low, failsafe_high, switching, standby, slow_loss, slow_loss_high,
vs_loss, vh_loss and vh_sag) checks the voltages across every MOS device of the circuit. For each device we take
the largest magnitude of Vgs, Vgd and Vds and of the gate, drain and source to the bulk (the n-well of a
PMOS), at the simulator's own time points, and the lowest level of every n-well against ground.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - device_hv_v
     - largest terminal voltage of any hv device (``sg13_hv_nmos``, ``sg13_hv_pmos``) over the run
     - 3.7 V
   * - device_settled_v
     - the same over the last 10 us of the run (the whole run when it is shorter)
     - 3.6 V
   * - nwell_min_v
     - lowest voltage of any PMOS bulk net, hv or lv, over the run
     - -0.3 V
   * - device_lv_v
     - largest terminal voltage of any lv device (``sg13_lv_nmos``, ``sg13_lv_pmos``), printed only
     -

The 3.6 V limit keeps every device inside the top of the VH and DRAIN range once a run has settled, and
3.7 V is the specification's gate limit applied to every device. The models have no well-to-substrate
diode, so an n-well below -0.3 V would inject into the substrate in silicon without showing in the run.

The device list is read from the schematic. ``benches/device_voltage.py`` follows the hierarchy of
``cells/*.spice`` down from ``towdrive`` and writes two includes into ``build/``, where every bench takes
them from. ``make`` writes them (the ``devices`` target, part of ``all``), so they always follow the
cells and are never committed. ``build/device_save.inc`` saves every net on a MOS terminal, and
``build/device_check.inc`` runs in the control block right after ``run``. The check measures each pair
of nets that some device has across two of its terminals once, so 160 devices give 274 pairs, and 8
n-well nets. To write them by hand::

   build/venv/bin/python3 benches/device_voltage.py --out build

The kit's ``sg13g2_buf_1`` that drives IN and the replica NMOS of the failsafe benches belong to the
benches, not to the circuit, and are not checked. The extracted ring, pump and regulator keep their
schematic net names, so the same nets are probed on the schematic and on the extracted layout. A net
missing from a run leaves its pair unmeasured, and the check then ends ngspice with exit status 1 before
it prints the figures. A missing include stops ``signoff`` before the run starts.

Each run folder also gets ``device_voltage.txt`` in three parts, each worst first: the peak over the run
for each net pair and device kind, the peak over the last 10 us, and the lowest level of each n-well. A
pair's row holds the peak voltage, the last time it is reached, the kind, the two nets, and every device
with the terminals it has across them. An n-well's row holds its lowest level and time, ``nwell``, the
net and the PMOS devices on it. For example, a ``signoff sim`` run of switching at typical with VH =
3.6 V starts with::

   # peak over the run
   3.65323 5.13286E-07 hv vh xdut.xbias.gated xdut.xbias.xm7(gd) xdut.xbias.xm21(gd)

Rows of the supply pairs read up to about 2 mV above the supply, from ringing through the 1 ohm
source.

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

The driver's block bench also runs four failsafe cases on the driver alone. There A and AB come from
the level shifter with IN from the kit buffer, GATE carries the switch with its 90 ohm load and both
halves of C_COMP, and a 1 uA source stands in for I_CH with a diode and 500 kohm to 0.6 V for the
regulator's sink, so the gate settles near 1.55 V. FSEN and HOLD come through 10 kohm at 1.3 V, the
lowest regulated drain.

.. list-table::
   :header-rows: 1

   * - Case
     - Sequence
     - Figures
   * - (a)
     - VH present, VS lost with IN low, FSEN rises; VS returns with IN high, HOLD rises, FSEN falls
     - ``t_release_us`` (FSEN to GATE at 1 V), ``vg_fsen_v``, ``i_vh_fsen_ua``, ``t_return_on_us`` (HOLD
       to GATE within 0.1 V of VH)
   * - (b)
     - VS and VH decay with a 300 us time constant, IN high, FSEN rises with VH near 2 V
     - ``vg_decay_v`` and ``vg_above_vh_v`` (GATE and GATE less VH at 399 us), ``i_vh_decay_ua``
   * - (c)
     - VS absent, IN low, FSEN high, VH rises from 0 to 3.6 V in 1 us
     - ``vg_rise_up_mv``, ``vg_rise_down_mv`` (GATE excursions), ``i_vh_rise_ua``
   * - (d)
     - after (c), VS returns, HOLD rises, FSEN falls
     - ``t_return_off_us`` (HOLD to the drain crossing half of VBAT)

The VH currents are averages over a settled stretch (20 to 30 us, and 380 to 399 us in case (b)),
positive out of VH.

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
