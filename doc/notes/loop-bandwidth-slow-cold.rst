Loop bandwidth above a fifth of the ring at slow_cold
=====================================================

The first run of the model bench at slow_cold put the loop's unity-gain frequency at 0.26 of the ring
frequency (0.307 MHz against a 1.18 MHz ring), where the plan allows 0.2. Typical read 0.19 and
fast_hot 0.14. The transistors still settled cleanly (overshoot ratio 0.077 in the last CI run), but
the slow ring sits closest to the loop at slow_cold, and that is where the ripple averaging the plan
counts on is weakest.

Cause: with C_COMP at 8 pF the gate node held 8.3 pF in all (from the model's gate-charge ramp),
while g_reg and the switch gain are highest relative to the ring at slow_cold.

Fix: C_COMP is now 10.8 pF, drawn as two 60 um MIM halves because the kit allows at most 5625 um2
for one MIM device (a single 84 um plate failed DRC on that rule). The model bench then read 0.18 at
slow_cold. The larger gate node costs turn-on time, which rose from 14.3 us to 19.3 us at slow_cold
against the 40 us limit (model bench, extracted core, before the final CI run).
