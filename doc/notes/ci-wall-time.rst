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
