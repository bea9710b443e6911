CI wall time over 30 minutes with the model bench
=================================================

With the model bench and its planted fault added, the first clean-clone run of ``.ci/run`` took
2146 s on 8 cores, against the 30 minutes aimed at. The spec phase of ``signoff/towdrive.toml`` took
1717 s and its faults 379 s. slow_loss, about 12 CPU minutes a run, starts only once the failsafe runs
have left the queue, and the faults start only once slow_loss has ended.

What was tried:

* Listing slow_loss and model first among the benches changed nothing, because signoff takes the
  benches in the order of the rows, and the project's rows follow the locked ones.
* A 4 ns step limit for slow_loss stopped the solver at typical (see the note on the VS detector).
* The model bench's transistor run was cut from 50 us to 40 us, with its window at 32 us to 40 us.
  At slow_cold the drain then still climbed from a 1.56 V undershoot at 31 us to 1.672 V at 39 us,
  and vd_error_mv rose from 0.3 mV to 33.5 mV, so the run is back at 50 us.
* Running the drawn blocks' configurations at ``nice -n 19`` brought the wall time to 1886 s, but
  the regulator's block bench then ran past its 20 minute time-out, which counts wall time. That
  run failed, and the configurations are back at normal priority.
* The regulator's block bench runs its closed loop, which has no ring, on a 10 ns step instead of
  1 ns, which cut the bench from several minutes to about 30 s a corner. With that and the model's
  run at 40 us, CI took 1903 s and passed. With the model's run back at 50 us the final clean-clone
run took 1996 s and passed.

The wall time stays above 30 minutes, and signoff/pending lists it.

With the supply-sequence benches
--------------------------------

The three new benches add nine runs of 60 us and three slow decays of about 400 us to CI. Savings, in
the order they were made:

* The failsafe and sequence benches run on a 2 ns step limit instead of 1 ns (the comparison run is in
  ``doc/benches.rst``), about 37% less CPU a run.
* The model's own rows (``model_drain``, ``model_loop_bandwidth``) and the planted fault that moves the
  model now run on ``model_blocks``, the model from its block runs alone (about 1 CPU minute a corner),
  so the fault no longer reruns three 50 us transistor runs.
* The driver's planted fault is caught by ``vs_loss_vh_current``, whose row runs only with IN low, so it
  reruns three vs_loss runs instead of six.
* The slow decays' rows were put in an include ahead of the locked file, so that their runs would start
  first. They did not: in the first clean-clone run of this change signoff still started every bench
  of the locked rows first, and slow_loss began at 597 s.

That first clean-clone run (commit 18c3325, with other runs on the machine at the same time) took
2247 s of wall time and 206 CPU minutes, against 1800 s and 180 minutes. slow_loss at fast_hot alone
ran from 710 s to 1908 s on its 2 ns step.

* The slow decays run on a 5 ns step limit instead of 2 ns (comparison in ``doc/benches.rst``).

The clean-clone run of d7779e3 then took 1704 s of wall time and 157 CPU minutes, within both aims,
with nothing else running. slow_loss at fast_hot, which starts after about 8 minutes, still sets the
end of the spec phase.

With the supply monitor, vh_sag and the detect times
----------------------------------------------------

The vh_sag bench adds six runs of 66.5 us, the sequence benches' windows now start 40 us after the loss
(runs of 66.5 us instead of 60 us), the detect bench runs a second time for the detect times (about
85 CPU seconds a corner instead of 30), and the supply monitor's planted fault reruns the detect bench at
each corner. A full ``make test`` of 347b455 on the development machine then took 2359 s of wall time
and 236 CPU minutes, against 1800 s and 180 minutes. The spec phase took 1955 s, slow_loss at fast_hot
started at 657 s, behind the locked rows' benches, and the faults took 369 s after it.

KLU in place of the default sparse solver was tried on vs_loss at typical with IN low: 183 CPU s
against 192 s, with the same figures to within 0.05 mV, too little to be worth a new solver in every
bench. Nothing else was cut, because no corner, sample or row may go. The clean-clone run of
``.ci/run`` of f2c3972 (empty HOME) then took 2286 s and 227 CPU minutes and passed, with towdrive
SIGNOFF OPEN. Both figures stay in signoff/pending.

The IN-high runs of vs_loss and vh_sag then moved to a 20 ns and a 10 ns step limit, because the ring
never runs in them (note on the CPU time of the whole-circuit benches). The clean-clone ``.ci/run`` of
fe694a2 (empty HOME, nothing else on the machine) took 2247 s and 227 CPU minutes, with the spec phase
at 1902 s and the faults at 298 s. A clean-clone run of 5f84789 an hour earlier, which shared the
machine with a helper's simulations, took 2894 s and 250 CPU minutes for the same figures, so the
times of this CI move by tens of percent with the load around it. The last clean-clone run, of
7508c5a, took 2135 s and 211 CPU minutes with the same figures, so even on a quiet machine two runs
differ by about 5%.
