towdrive datasheet
==================

towdrive is a failsafe low-side gate driver for IHP SG13G2. In normal use it level-shifts a 1.2 V logic
input onto the gate of a 300 um hv NMOS switch that sinks a 90 ohm load from a 3.0 to 3.6 V rail, and
draws a few nA in standby. When both the logic supply VS and the driver supply VH are lost, a section
supplied only from the switch drain turns the switch on and regulates the drain between 1.3 and 1.9 V,
so the load stays powered and the drain keeps feeding the circuit that holds it there.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - IN
     - input
     - 0 to VS
     - Switch command, high turns the switch on
   * - VS
     - supply
     - 1.08 to 1.32 V
     - Logic supply, also holds off the failsafe while present
   * - VH
     - supply
     - 3.0 to 3.6 V
     - Driver supply
   * - DRAIN
     - inout
     - 0 to 3.6 V
     - Switch drain, and the only supply in failsafe
   * - PGND
     - ground
     - 0 V
     - Switch source, carries the load current
   * - VSS
     - ground
     - 0 V
     - Every other circuit and the substrate

Operating conditions
--------------------

Every figure below is judged at three corners. The load rail VBAT reaches DRAIN through the 90 ohm load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process (MOS, resistors, capacitors)
     - Temperature
     - VS
     - VH
     - VBAT
   * - typical
     - tt, typical, typical
     - 27 C
     - 1.2 V
     - 3.3 V
     - 3.3 V
   * - slow_cold
     - ss, wcs, wcs
     - -40 C
     - 1.08 V
     - 3.0 V
     - 3.0 V
   * - fast_hot
     - ff, bcs, bcs
     - 85 C
     - 1.32 V
     - 3.6 V
     - 3.6 V

The mismatch rows add four fixed-seed samples at each corner. The model's sweeps cover -40 to 85 C,
VBAT from 3.0 to 3.6 V and loads from 60 to 150 ohm.

Electrical characteristics
--------------------------

The transistor figures come from the clean-clone CI run named in the README (2026-12-22,
``signoff run signoff/towdrive.toml`` inside ``make test``). In that run the ring, pump and regulator
were simulated from their extracted layout (Magic, capacitance only) and the level shifter, driver,
bias and switch as schematics with estimated wire loads. The source column says "extracted core" for
those whole-circuit rows. The three block rows ran in the same CI run on each drawn block's extracted
layout alone ("extracted block"). "Worst" is the worst over the three corners, and over the samples
where the row has them. Times of the failsafe rows count from VS falling through 50%, and
``doc/benches.rst`` defines every figure.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 26 24

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - Source
   * - failsafe_on_typical
     - at most 40 us
     - 10.8 us
     - typical only
     - failsafe_low, extracted core
   * - failsafe_on
     - at most 40 us
     - 10.8 us
     - 14.3 us (slow_cold)
     - failsafe_low, extracted core
   * - settle_low
     - at most 40 us
     - 13.0 us
     - 16.8 us (slow_cold)
     - failsafe_low, extracted core
   * - settle_high
     - at most 40 us
     - 12.9 us
     - 17.1 us (slow_cold)
     - failsafe_high, extracted core
   * - drain_min_low
     - at least 1.3 V
     - 1.558 V
     - 1.469 V (fast_hot)
     - failsafe_low, extracted core
   * - drain_max_low
     - at most 1.9 V
     - 1.576 V
     - 1.679 V (slow_cold)
     - failsafe_low, extracted core
   * - drain_min_high
     - at least 1.3 V
     -
     - 1.469 V or above
     - failsafe_high, extracted core
   * - drain_max_high
     - at most 1.9 V
     -
     - 1.679 V or below
     - failsafe_high, extracted core
   * - drain_min_mismatch
     - at least 1.3 V
     -
     - 1.431 V (fast_hot)
     - failsafe_low, 4 samples a corner, extracted core
   * - drain_max_mismatch
     - at most 1.9 V
     -
     - 1.701 V (slow_cold)
     - failsafe_low, 4 samples a corner, extracted core
   * - ripple_low
     - at most 150 mV
     - 17.7 mV
     - 20.5 mV (fast_hot)
     - failsafe_low, extracted core
   * - ripple_high
     - at most 150 mV
     - 17.7 mV
     - 23.3 mV (slow_cold)
     - failsafe_high, extracted core
   * - ring_frequency_low
     - at most 5 MHz
     - 1.93 MHz
     - 3.02 MHz (fast_hot)
     - failsafe_low, extracted core
   * - ring_frequency_high
     - at most 5 MHz
     -
     - 3.03 MHz or below
     - failsafe_high, extracted core
   * - gate_peak_low
     - at most 3.7 V
     - 1.48 V
     - 1.58 V (fast_hot)
     - failsafe_low, extracted core
   * - gate_peak_high
     - at most 3.7 V
     - 3.30 V
     - 3.60 V (fast_hot)
     - failsafe_high, extracted core
   * - gate_peak_switching
     - at most 3.7 V
     - 3.300 V
     - 3.600 V (fast_hot)
     - switching at VS = 1.08 V, extracted core
   * - delay_on
     - at most 300 ns
     - 7.2 ns
     - 9.6 ns (slow_cold)
     - switching at VS = 1.08 V, extracted core
   * - delay_off
     - at most 300 ns
     - 4.4 ns
     - 4.6 ns (slow_cold)
     - switching at VS = 1.08 V, extracted core
   * - failsafe_current
     - at most 20 uA, typical
     - 11.3 uA
     - typical only
     - failsafe_low, extracted core
   * - standby_current
     - at most 50 nA, 27 C
     - 1.63 nA
     - 2.21 nA (fast_hot)
     - standby, extracted core
   * - standby_current_hot (stretch)
     - at most 200 nA
     -
     - 12.8 nA (fast_hot, 85 C)
     - standby, extracted core
   * - bias_start_low
     - at most 40 us
     - 1.47 us
     - 1.51 us (slow_cold)
     - failsafe_low, extracted core
   * - bias_start_high
     - at most 40 us
     - 1.47 us
     - 1.51 us (slow_cold)
     - failsafe_high, extracted core
   * - bias_start_mismatch
     - at most 40 us
     -
     - met
     - failsafe_low, 4 samples a corner, extracted core
   * - bias_current_low
     - at least 100 nA
     - 474 nA
     - 357 nA or above
     - failsafe_low, extracted core
   * - bias_current_high
     - at least 100 nA
     -
     - 357 nA or above
     - failsafe_high, extracted core
   * - loop_stability
     - at most 0.3
     - 0.068
     - 0.077 (fast_hot)
     - failsafe_low, extracted core
   * - model_agreement
     - at most 50 mV
     - (pending: model)
     - (pending: model)
     - (pending: model)
   * - the model's own rows
     - (pending: model)
     - (pending: model)
     - (pending: model)
     - (pending: model)
   * - slow_loss_on
     - 0 to 40 us
     -
     - 0 us (every corner)
     - slow_loss, extracted core
   * - slow_loss_drain_min
     - at least 1.3 V
     -
     - 1.527 V (fast_hot)
     - slow_loss, extracted core
   * - slow_loss_drain_max
     - at most 1.9 V
     -
     - 1.679 V (slow_cold)
     - slow_loss, extracted core
   * - delay_on_vh
     - at most 300 ns
     -
     - 9.6 ns (slow_cold)
     - switching at VH = 3.0 and 3.6 V, extracted core
   * - delay_off_vh
     - at most 300 ns
     -
     - 4.9 ns (slow_cold)
     - switching at VH = 3.0 and 3.6 V, extracted core
   * - gate_on_level
     - -0.05 to 0.1 V
     -
     - 3 uV
     - switching at VH = 3.0 and 3.6 V, extracted core
   * - drain_on_level
     - at most 0.4 V
     -
     - 0.302 V (fast_hot, VH = 3.0 V)
     - switching at VH = 3.0 and 3.6 V, extracted core
   * - standby_current_vbat_high
     - at most 50 nA
     -
     - 2.56 nA (fast_hot)
     - standby at VBAT = 3.6 V and VH = 3.0 V, 27 C, extracted core
   * - ring_frequency_block
     - at most 5 MHz
     -
     - 2.41 MHz (fast_hot)
     - ring alone, extracted block
   * - vcp_headroom_block
     - at least 0.3 V
     -
     - 0.48 V (fast_hot)
     - pump alone, extracted block
   * - v_reg_block
     - 1.47 to 1.73 V
     -
     - 1.511 V (fast_hot) to 1.678 V (slow_cold)
     - regulator alone, extracted block

The rows from slow_loss_on on are the project's own, in ``signoff/towdrive.toml`` and the drawn blocks'
configurations. The README gives the regulated drain, the ring frequency and the bias current once for
IN low and IN high together, and the IN-low figures of the drain and the ring come from the comparison
of extracted core and schematic in ``doc/records.rst``. Where the IN-high figure is not given on its own,
the table gives the bound that the combined figure sets. An empty typical cell is a figure that the
README does not give. ``bias_start_mismatch`` was met in that run, but its worst sample is not recorded.

Curves
------

The supply loss below is the typical failsafe_low run of ``make curves`` (``signoff sim
signoff/towdrive.toml failsafe_low --corner typical --samples 0``, extracted core), whose figures are
those of the CI run at typical. VS and VH fall at
5 us, the bias starts, the pump lifts GATE, and DRAIN settles in the 1.3 to 1.9 V window 13 us after
the loss. The small bump at 60 us is the 0.1 V VBAT step that the loop_stability row judges.

.. image:: plots/supply_loss.png
   :width: 600

The next four curves come from the behavioural model's sweep, one line per corner at a 90 ohm load
(pending: model).

Regulated drain against VBAT, each corner at its own temperature. The dashed lines are the 1.3 and
1.9 V limits.

.. image:: plots/drain_vbat.png
   :width: 600

Regulated drain against temperature at VBAT = 3.3 V.

.. image:: plots/drain_temperature.png
   :width: 600

Turn-on time against temperature at VBAT = 3.3 V.

.. image:: plots/turn_on_temperature.png
   :width: 600

Drain ripple against load, each corner at its own temperature and VBAT.

.. image:: plots/ripple.png
   :width: 600

The drawn core, as ``layout/picture.py`` draws it from the GDS, has the ring at the left, the pump with
its two flying capacitors and the VCP reservoir in the middle, and the regulator at the right with its
resistors and the 8 pF C_COMP (the largest capacitor). The bias, driver, level shifter and switch are not
drawn.

.. image:: core.png
   :width: 600

Mismatch
--------

Thirty fixed-seed mismatch samples of failsafe_low at typical (``make mismatch``, extracted core, kept
outside CI) put the regulated drain at 1.570 V mean with a sigma of 33.1 mV. The drain of each sample is taken as
the midpoint of its lowest and highest level from 45 to 60 us. At 3 sigma that is 1.471 to 1.669 V, inside the 1.3 to 1.9 V window.
The lowest and highest single samples reached 1.509 and 1.647 V. ``doc/records.rst`` gives the run
and the figures in full.
