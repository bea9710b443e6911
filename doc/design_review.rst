Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification, the locked limits and the plan. They worked concrete cases by hand and reported only
faults they could show. The table keeps each finding with the fix that went into the plan and the
bench or run that now covers it. Figures quoted elsewhere name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Supply loss with VH held at 0 V. A pull-up whose gate comes from a pre-driver on VH is clamped
       near 0.6 V by that pre-driver's drain junction, so GATE drains into VH and never reaches the
       1.4 to 1.9 V the switch needs.
     - The last pre-driver and the pull-up run from VMAX, the higher of VH and GATE, in the driver.
     - ``i_vh_ua`` in both failsafe benches, at most 0.071 uA in the clean-clone CI run, and the
       failsafe_on, settle and drain rows, met at every corner in that run.
   * - R2
     - serious
     - IN high in normal mode with GATE at VH and DRAIN near 0.3 V. The I_CH PMOS drain junction
       conducts from GATE into VCP and DRAIN, and in standby VCP can leak into GATE.
     - I_CH passes a blocking hv PMOS in the pump whose gate and n-well sit at the higher of VCP and
       GATE, opened only while FSEN is high.
     - ``standby_current``, the worse of IN low and IN high from one transient, at most 1.94 nA at
       27 C in the clean-clone CI run.
   * - R3
     - serious
     - A static start-up current that is large enough at slow_cold grows about 300 times at fast and
       27 C and breaks the 50 nA standby.
     - Start-up by capacitive kicks on the falling edges of VS and VH and the rising edge of DRAIN, with
       a keeper that draws only leakage, and a VS hold-off.
     - ``bias_start_low``, ``bias_start_high`` and ``bias_start_mismatch`` at -40 C and 85 C, and
       ``standby_current``, all met in the clean-clone CI run.
   * - R4
     - serious
     - A narrow regulation transition gave a crossover of 2 to 14 MHz, on top of the ring, with 2 to 13
       degrees of phase margin.
     - Transition about 0.4 V wide, I_DIS ratio-matched to I_CH, C_COMP on GATE (8 pF at first, 10.8 pF
       once the model showed 0.26 of the ring at slow_cold), VBAT step cut to 0.1 V.
     - ``loop_stability`` (ring-averaged ``overshoot_ratio``), failsafe_on and settle at slow_cold, and
       the project row ``model_loop_bandwidth`` on the model bench's ``ugf_ratio`` (at most 0.2).
   * - R5
     - moderate
     - A Vgs plus PTAT form at 1.6 V moved 100 to 155 mV over temperature and had a 3 sigma mismatch
       near 200 mV.
     - V_REG is a fixed ratio of a flatter reference, devices sized for 60 mV at 3 sigma, ripple
       designed to 100 mV.
     - ``drain_min_mismatch`` and ``drain_max_mismatch`` at three corners, met in the clean-clone CI
       run. The crossing runs are made for the driver and regulator block benches only. The 30-sample
       record at typical gives 99 mV at 3 sigma, above the 60 mV aimed at, and the model's sweeps give
       52 to 69 mV over temperature, above 50 mV. Both stay in signoff/pending.
   * - R6
     - moderate
     - At fast_hot with VH = VBAT = 3.6 V the switch and the blocked devices see up to 3.65 V, above the
       3.3 V rating, which holds only for L of at least 0.6 um (NMOS) and 0.5 um (PMOS).
     - Those lengths on every device whose VGS can pass 3.3 V.
     - ``device_hv_v`` in the failsafe and switching benches, the largest voltage across the terminals
       of any hv device, without rows yet, and the ``gate_peak`` rows, met. It first read 5.30 V at
       typical. After the fixes in the note on device over-voltage it reads 4.31 V (XS1, on the well
       node WEAK) in failsafe_low and 3.65 V in switching, listed in signoff/pending.
   * - R7
     - moderate
     - At slow_cold with IN high before the loss, FSEN released the handover at the bias floor, and a
       dip could re-arm it in a cycle.
     - FSEN rises only once DRAIN has passed 1.8 V and falls only below 1.1 V or when VS returns.
     - failsafe_high rows at slow_cold, met in the clean-clone CI run.
   * - R8
     - moderate
     - A 75 us run at a 0.2 ns step takes about 14 minutes, and planted faults on sampled rows would
       multiply CI time.
     - 1 ns step limit, at most 150 MOS devices in the failsafe netlist, circuit faults aimed at short
       benches.
     - CI wall time, recorded in the README.

Review of the first circuit
---------------------------

The first whole circuit on transistors was reviewed by reading its netlists and benches and by
whole-circuit runs outside the project's benches. A second review of the plan found two more cases,
listed after these.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - serious
     - The failsafe benches started 3 us after a power-up, so the start-up node had not come to rest and
       the bias started anyway. With the kick capacitors cut to 1 um by 1 um the bench still met every
       row, while the same circuit started from standby never turned on.
     - Every failsafe run starts from the standby operating point, and the bias has a static start-up.
     - Both failsafe benches and ``slow_loss`` from the standby operating point at every corner, met in
       the clean-clone CI run, and the runs with the kick capacitors removed at slow_cold, which start
       and regulate (doc/records.rst).
   * - R10
     - serious
     - VS and VH decaying with a 300 us time constant, IN low. The switch turned on 251 us (slow_cold)
       and 324 us (typical) after VS fell through 50%.
     - A static start-up from DRAIN, off while VH is present and cut once the core runs. A VS detector
       with hysteresis drives the hold-off. FSEN holds the driver's pull-down off.
     - ``slow_loss`` at every corner with the project's rows ``slow_loss_on`` (at most 40 us from VS
       falling through 0.4 V) and ``slow_loss_drain_min`` and ``slow_loss_drain_max``. In the
       clean-clone CI run the switch is on before VS reaches 0.4 V at every corner, and the drain
       settles at 1.527 to 1.679 V. The slow VBAT rise is recorded outside CI.
   * - R11
     - moderate
     - The switching bench measured only delays, so a gate that stopped at 1.5 V still met them.
     - The bench prints the gate and drain levels near the end of the on pulse.
     - The project's rows ``gate_on_level`` (VH less GATE within -0.05 to 0.1 V) and
       ``drain_on_level`` (at most 0.4 V).
   * - R12
     - moderate
     - The level shifter was never run with VH = 3.6 V at slow_cold, where its pull-ups are strongest.
     - None needed in the circuit.
     - The project's rows ``delay_on_vh``, ``delay_off_vh``, ``gate_on_level`` and ``drain_on_level``
       with VH at 3.0 V and 3.6 V at every corner.
   * - R13
     - moderate
     - VBAT = 3.6 V with VH = 3.0 V gives the PMOS gated by VH 0.6 V of drive, which leaked into NB
       after each switch-off edge.
     - The kick path's VH switch is now 2 um by 4 um, and the static start-up's pull-up is two 50 um
       long PMOS in series.
     - The project's row ``standby_current_vbat_high`` at every corner, 27 C.
   * - R14
     - minor
     - A fast VBAT drop of 0.4 V takes DRAIN below the 1.1 V FSEN trip and restarts the failsafe.
     - None needed. DRAIN dips to 1.178 V, above the trip, FSEN stays high and the switch stays on.
     - One run at fast_hot, outside CI (doc/records.rst).
   * - R15
     - minor
     - With VS lost and VH present the switch keeps the state that IN last set.
     - Recorded as a known limit in doc/design.rst.
     - None, the specification asks for the failsafe only when both supplies are lost.
   * - S1
     - serious
     - A slow supply loss never lights the lamp, because the bias starts only on fast edges (the same
       fault as R10, also with a slow VBAT rise while VS and VH are dead).
     - As R10.
     - As R10, and the recorded slow VBAT rise.
   * - S2
     - serious
     - The supply-loss rows and the model comparison ran on schematics only, so layout parasitics on the
       pump or the sense node could move the regulated drain unseen.
     - The ring, pump and regulator are drawn, and every whole-circuit bench simulates their extracted
       netlists at every corner. The model is not built yet.
     - Every locked failsafe row and the ``slow_loss`` rows, on the extracted core. The model's row
       ``model_agreement`` stays in signoff/pending.
   * - R16
     - serious
     - VS alone lost with VH present and IN low. VSB floated, because its only pull-up worked once VH
       had gone, so HOLD stayed high, the failsafe never started and the drain stayed at VBAT.
     - A VS detector on DRAIN whose pull-up works whatever VH does, with its own hysteresis, and HOLD as
       the NOR of the VS and VH detectors.
     - The ``vs_loss`` bench with IN low and IN high before, at every corner, and the ``detect`` bench
       for the VS levels (rows ``detect_vs_fall`` and ``detect_vs_rise``).
   * - R17
     - serious
     - VH alone lost with VS present and IN high. GATE fell to 0 and the drain rose to VBAT while the
       logic commanded the switch on.
     - A VH detector on DRAIN, so the hold-off needs VH present as well as VS.
     - The ``vh_loss`` bench at every corner, and the ``detect`` bench for the VH levels.
   * - R18
     - serious
     - VH back before VS after a full loss. The pre-driver on VH overpowered the NMOS gated by FSEN, the
       pull-down took GATE to 0, and 347 uA flowed from VH.
     - The driver yields by switching. A latch on VMAX, set by FSEN and cleared by HOLD, cuts both
       pre-driver paths with series switches and holds their outputs, through a buffer that lets go
       only once the latch is cleared.
     - ``vs_loss_vh_current`` (at most 1 uA), the planted fault ``driver_cut_on_fsen`` that it
       catches, and the ``sequence2`` record deck for both orders of return after a full loss.
   * - R19
     - serious
     - VS and VH decaying with a 300 us time constant, IN high. The pull-up held GATE at the decaying VH,
       because FSEN acted only on the pull-down, and the drain stayed above 1.9 V for over 200 us.
     - The same latch cuts the pull-up path too.
     - The ``slow_loss_high`` bench at every corner (rows ``slow_loss_high_above``, at most 40 us above
       1.9 V, and the settled drain).
   * - R20
     - serious
     - A VH edge lifted the kick node to 3.90 V and WEAK to 4.41 V at fast_hot, and the per-device check
       read up to 4.51 V, gating nothing.
     - The kick network and WEAK are gone, and the start-up is static on HOLD. The per-device figures
       gate every whole-circuit bench: at most 3.7 V in the run, at most 3.6 V over its last 10 us, and
       no n-well below -0.3 V. The pump's BG pull-ups are shorter and its well node VHI is held by gate
       capacitors.
     - The device rows of every whole-circuit bench at every corner. Those still missed are listed in
       signoff/pending with their figures.
   * - R21
     - moderate
     - CI took 1660 to 1996 s and about 2.6 CPU-hours before three new benches were added.
     - The failsafe and sequence benches run on a 2 ns step limit, the model's own rows and its planted
       fault run on a blocks-only model bench, and the slow decays' rows are included first so that
       their long runs start first.
     - The clean-clone .ci/run, at most 1800 s and 3 CPU-hours (the README gives the figures).

Review of the supply-sequence work
----------------------------------

The supply-sequence circuit was reviewed by reading the bias, driver and bench netlists and the CI run's
own waveforms, and by whole-circuit runs outside the benches. A review of the plan's new supply monitor
followed, by hand. The figures in the last column are from the ``make test`` run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - serious
     - The VH pull-up XW1, a PMOS from DRAIN gated by VH, leaks 155 to 168 nA with VBAT at 3.6 V over VH
       at 3.0 V, kicks VHB past its rails on VH and DRAIN edges, and detects a VH sag late at slow_cold.
     - The detectors and HOLD moved into their own cell, the supply monitor. Six replacements for XW1
       were tried (design note on the attempts at a VH detector that does not ride on DRAIN) and none
       was kept, so XW1 is still there.
     - ``standby_current_vbat_high``, the device rows, ``detect_vh_fall``, ``detect_vh_time`` and
       ``detect_vh_time_1v9``, all missed and listed in signoff/pending.
   * - R23
     - serious
     - vs_loss with IN low at fast_hot: VSB follows DRAIN down through the NOR's threshold, HOLD rises,
       the failsafe stops and starts again.
     - Not mended yet. A relapse row on every sequence bench now sees it.
     - ``vs_loss_relapse`` reads 1 at fast_hot with IN low, listed in signoff/pending. The relapse rows
       of vh_loss and the slow decays read 0.
   * - R24
     - moderate
     - The vs_loss window caught the settling tail at fast_hot.
     - A settle row for vs_loss, and windows from 40 us after the loss in vs_loss, vh_loss and vh_sag.
     - ``vs_loss_settle``, at most 25.2 us (slow_cold), and the window rows, met.
   * - R25
     - moderate
     - VH sagging under its level with IN high.
     - The vh_sag bench, IN low and IN high.
     - With IN high the drain is held at 0.56 to 1.05 V from the low VH, which the mode table allows.
       With IN low the switch is not on within 40 us at slow_cold, listed in signoff/pending.
   * - R26
     - minor
     - Pump nodes X and LIMS left above VBAT by leakage after edges, VX below ground.
     - X tied to VCP and LIMS to LIM in normal mode by switches that are off in failsafe (design note on
       the pump nodes). VX goes with XW1 and is not mended.
     - ``device_settled_switching`` and ``device_settled_vs_loss``, met; ``device_settled_vh_loss``,
       3.642 V, listed in signoff/pending.
   * - R27
     - serious
     - Pull-ups that scale with DRAIN detect slowly at a low DRAIN.
     - Detect-time rows with DRAIN at VBAT and at 1.9 V.
     - ``detect_vs_time`` met (1.42 us worst). The VH times and the VS time at 1.9 V at slow_cold are
       missed and listed.
   * - R28
     - serious
     - The detect levels drop as the drain falls into regulation, so a supply hanging just under its
       level could cycle the failsafe.
     - The return rows read the return with DRAIN at 1.3 V.
     - At slow_cold HOLD does not return at all with DRAIN at 1.3 V (VSB rests too high for the NOR),
       listed under ``detect_vs_rise`` and ``detect_vh_rise``.
   * - R29
     - moderate
     - A stack of weak-inversion diodes spreads by about 1 V over the corners.
     - Not used in the kept circuit. The attempts note gives the spreads measured, 1.0 V for a small
       stack and 0.23 to 0.46 V for one long diode near its zero temperature coefficient.
     - ``detect_vh_fall`` and ``detect_vh_rise`` at every corner.

