Driver: failsafe cut left half-cleared after the return with IN high
====================================================================

In vh_loss at typical (extracted core) VH came back with VS present and IN high. HOLD began to clear
the latch, and once CUT had fallen to about 1.5 V the series cut of the pull-up conducted again, the
pull-up turned the switch on, and DRAIN fell to 0.23 V. HOLD and FSEN sit at DRAIN level, so HOLD was
left at 0.7 V, too low to finish the clear, FSEN at 0.28 V, and the latch drifted back towards the cut
while about 1 uA flowed from VH. The bench's static current after the return read 1404 nA.

Fix: the cuts now act on CUTD, a buffered copy of CUT whose first inverter has a 2 um NMOS against a
4 um long PMOS, so the driver stays cut until CUT is within about a threshold of ground. DRAIN then
stays regulated until HOLD has finished the clear. The same run reads 25 nA after the return.
