Behavioural model
=================

The model in ``model/`` predicts the failsafe loop from a handful of block simulations. It gives the
regulated drain, its error budget, the ripple, the loop's unity-gain frequency and the turn-on time,
and it is what we use for sweeps that are too long for transistors. Its parameters always come from
block runs at the same corner, never from numbers typed into the code. The only outside figures are
the kit's matching coefficients, which the bench reads from the kit's own mismatch library.

Regulation point
----------------

In failsafe the pump's I_CH charges GATE and the regulator's I_DIS discharges it. The gate settles
where the two are equal, and the switch sets the drain through its load line:

.. code-block:: text

   I_D(V_G, V_D) = (V_BAT - V_D) / R_L          switch on its load, gives V_G(V_D)
   I_DIS(V_D, V_G(V_D)) = I_CH                  regulation point, solved for V_D

I_D comes from a DC table of the switch over gate and drain, I_DIS from a DC table of the regulator over
DRAIN at nine GATE levels from 1.0 V to 2.6 V, and I_CH from a transient of the bias, ring and pump with
DRAIN and GATE held at the point that a nominal I_CH of two bias units gives. The regulator and the pump
both take NB from a real bias block, so the ratio of I_DIS to I_CH is that of the circuit.

Loop, ripple and turn-on
------------------------

Around the regulation point the loop is an integrator on the gate node:

.. code-block:: text

   g_reg = -dI_DIS/dV_D                         along the load line
   A     = -dV_D/dV_G                           switch gain on its load
   C_G   = dQ_G/dV_G                            everything on GATE, from a 1 V/us ramp
   f_ugf = g_reg A / (2 pi C_G)
   ugf_ratio = f_ugf / f_ring

The ripple has two parts. The first is the peak-to-peak charge of I_CH about its mean, taken over
8 us of the pump transient, spread on C_G and multiplied by the switch gain. The second is the
peak-to-peak current that the ring and pump draw from DRAIN, on the load in parallel with the
switch's output conductance. They are not in phase, so the model adds them as a root sum of squares.
The turn-on time is the bias start (VS through 50%
to I_B above 100 nA, from a bias transient with the supplies lost in 1 us) plus the charge Q_G that
takes the drain halfway from VBAT down to 1.9 V, delivered by I_CH while DRAIN is still at VBAT.

Error budget
------------

The model splits the spread of the regulated drain into the terms of the plan's window budget.

* **Mismatch**, one sigma, from the kit's threshold and current-factor coefficients and the gm/I of
  the NB and PB units at I_B (taken from DC sweeps of single units): the I_CH to I_DIS ratio
  (one NB unit and the PMOS units of I_CH against the four-unit tail) divided by g_reg, the pair's
  offset through the 2:1 divider, and the reference current's error on I_B x R plus the diode.
* **Bias spread**: the drain moves with the reference drop I_B x R and with the diode. The bench
  prints the move for a 10% change of I_B.
* **Temperature and process**: from the sweeps below, which run the block simulations at each corner
  and at -40, 0, 27 and 85 C.

Model bench
-----------

``model/bench.py`` is the command bench ``model`` in ``signoff/towdrive.toml``. It writes each block
deck from ``model/decks/`` with the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn
ring, pump and regulator are their extracted netlists. It then runs one supply loss of the whole circuit
(IN low, no VBAT step, 50 us) and takes the transistors' regulated drain as the mean drain from 40 us to
50 us, after the slowest corner has settled. Any failed simulation or unreadable table makes it exit
non-zero.

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - vd_model_v
     - regulated drain of the model at the corner's VBAT and 90 ohm
   * - vd_transistor_v
     - mean drain of the whole circuit, 40 us to 50 us
   * - vd_error_mv
     - difference of the two (row ``model_agreement``, at most 50 mV)
   * - ugf_ratio
     - loop unity-gain frequency over the ring frequency (project row, at most 0.2)
   * - ripple_model_mv, t_on_model_us
     - model ripple and turn-on time, printed beside the transistors' ripple and turn-on time
   * - mismatch_sigma_mv, bias_spread_mv_per_10pct
     - error budget terms

The project rows ``model_drain`` (the model's regulated drain inside 1.3 V to 1.9 V) and
``model_loop_bandwidth`` (ugf_ratio at most 0.2) take their figures from ``model_blocks``, a second
command bench in ``signoff/towdrive.toml`` that runs ``model/bench.py --no-failsafe``: the same block
runs and the model, without the transistor run. The planted fault ``bias_resistor_bends`` (the bias
resistor entered with three bends instead of seven) must fail ``model_drain``, and reruns only those
block runs.

Sweeps
------

``make sweeps`` runs the block simulations (``model_blocks`` in ``benches/records/records.toml``) at
each corner and at -40, 0, 27 and 85 C, and ``model/sweep.py`` solves the model over VBAT 3.0 V to
3.6 V and loads of 60 ohm to 150 ohm. The results go to ``build/model/sweep.csv`` and feed the
datasheet curves. In the sweeps, VBAT enters through the switch's load line only. The gate charge
and the start current are those at the corner's own VBAT.
