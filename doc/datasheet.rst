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

The table below is written by ``doc/spec_table.py`` from the figures of the clean-clone CI run of
5f84789 (``signoff run`` on each configuration inside ``make test``), with the pending list of that
commit. A row whose worst figure lies outside its limit is marked "missed", and the vh_sag rows, which
have no figure because the slow_cold run with IN low never turns the switch on, read "no figure,
open". Every such row is in ``signoff/pending`` with its reason. In that run the ring, pump and
regulator were simulated from their extracted layout (Magic, capacitance only), and the level shifter,
driver, supply monitor, bias and switch as schematics with estimated wire loads. "extracted core" marks those
whole-circuit figures, and "extracted block" the drawn blocks' own rows on their layout alone. The
model rows (``model_agreement``, ``model_drain`` and ``model_loop_bandwidth``) are figures of the
behavioural model bench, whose block runs use the same netlists. "Worst" is the figure with the least
margin over the three corners, and over the samples where the row has them, so a row bounded below by 0
shows its smallest figure there. Times of the failsafe rows count from VS falling through 50%, and
``doc/benches.rst`` defines every figure. The slow decays' rows come first, because the configuration
includes them ahead of the locked file, and every row after ``model_agreement`` is the project's own
as well.

.. include:: spec_table.rst

Behavioural model
-----------------

The model (``doc/model.rst``) takes its parameters from block runs at each corner and predicts the
regulated drain, the ripple, the loop bandwidth and the turn-on time. The model bench compares its
drain with one supply loss of the whole circuit at the same corner.

The figures below are from the same CI run (model bench, extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Model drain (V)
     - 1.573
     - 1.675
     - 1.486
   * - Transistor drain (V)
     - 1.573
     - 1.676
     - 1.484
   * - Difference (mV)
     - 0.57
     - 0.28
     - 1.88
   * - UGF / ring
     - 0.129
     - 0.179
     - 0.098
   * - Ripple, model (mV)
     - 19.4
     - 25.4
     - 20.5
   * - Ripple, transistors (mV)
     - 17.7
     - 22.8
     - 18.6
   * - Turn-on, model (us)
     - 16.93
     - 23.61
     - 11.29
   * - Turn-on, transistors (us)
     - 14.34
     - 19.69
     - 10.76
   * - Mismatch sigma, model (mV)
     - 22.3
     - 22.6
     - 22.4

The model's ripple adds the gate's charge packets and the pump's current pulses on the drain as a root
sum of squares, and its turn-on time takes the start current from the pump deck. Both are estimates
for sweeps, and only the regulated drain is held to the transistors by a row.

Curves
------

The supply loss below is the typical failsafe_low run of ``make curves`` (``signoff sim
signoff/towdrive.toml failsafe_low --corner typical --samples 0``, extracted core), whose figures are
close to those of the CI run at typical (it ran before XM7 was lengthened, which delays the turn-on by
0.09 us). VS and VH fall at 5 us, the bias starts, the pump lifts GATE, and
DRAIN settles in the 1.3 to 1.9 V window 17 us after the loss. The small bump at 60 us is the 0.1 V VBAT step that the loop_stability row judges.

.. image:: plots/supply_loss.png
   :width: 600

The next four curves come from the behavioural model's sweep (``make sweeps`` then ``make curves``),
one line per corner at a 90 ohm load. Where a curve runs over temperature, a corner's line keeps its
process and passives (ss and wcs for slow_cold, ff and bcs for fast_hot). ``doc/records.rst`` gives the run.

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
resistors and the two halves of the 10.8 pF C_COMP (the largest capacitors). The bias, driver, level shifter and switch are not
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

The model's mismatch budget for the same point is 22.3 mV one sigma (``make sweeps``, typical, 27 C),
two thirds of the spread of the samples, so the samples are the figure to design with. The samples
were run before C_COMP grew, the level shifter's capacitors and XM21 were added and XM7 was lengthened,
none of which acts on the settled drain's DC level.
