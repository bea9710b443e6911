Bias start read before the loss
===============================

After the failsafe benches moved to a power-up start, every failsafe_low run at typical and slow_cold
stopped with "no bias current above 100 nA" after VS fell through 50%.

Cause: the VS hold-off is an hv NMOS, so it lets go once VS is below about one hv threshold, 0.7 V at
slow_cold, which is above half of VS. The falling VS and VH kick the core, and it was already running
when VS crossed 50%. A wider hold-off (20 um and 40 um by 0.5 um in the bias block bench) moved the start
by only 30 to 90 ns.

Fix: the bias start is counted from the start of the loss, VS falling through 90%. It reads 0.35 us at
typical and at most 0.45 us (fast_hot) in failsafe_low of the clean-clone CI run. The turn-on and settling times still count from VS
falling through 50%.
