Devices above 3.6 V between their own terminals
===============================================

The first run of the per-device voltage check (typical, extracted core) found hv devices far above
3.6 V, where the old bound over pairs of nets read at most 3.93 V.

* **GATED, 5.30 V.** In switching at VH = 3.6 V, the node between the kick switch XM6 and its
  VH-gated series switch XM7 floats while VH is present. A normal-mode DRAIN fall coupled it to
  -1.7 V, 5.3 V under the gate of XM7. Fix: XM21, a long hv NMOS gated by VH, holds GATED at ground
  until VH has gone. Switching then read 3.65 V at worst. XM21 also gave XM7 a path to ground, and
  with VBAT at 3.6 V over VH at 3.0 V XM7 sees 0.6 V of drive, so the standby current of that row rose
  from 2.6 nA to 26 nA at fast_hot (50 nA allowed). XM7 is now 12 um long instead of 4 um, which
  brought it back to 9.9 nA at the cost of a weaker kick.
* **A and AB, 3.93 V.** The IN edges coupled through the overlap of the level shifter's input
  devices and pulled A and AB 0.3 V below ground. Fix: 0.15 pF MIM capacitors on A and AB. The
  undershoot fell to about 40 mV, and the on delay rose from about 6 ns to 13 ns (typical, 300 ns
  allowed).
* **WEAK, 4.31 V across XS1.** The VH gates of the 50 um start-up PMOS XS2 and XH1 pull their well
  node WEAK about 1 V below ground as VH falls in 1 us. A 0.5 pF MIM capacitor from WEAK to VSS was
  tried. It only lowered the figure to 4.08 V, and the bias start grew from 1.5 us to 2.8 us at
  typical because XS1 must then recharge it, so it was taken out. This and the HOLD inverter's
  3.66 V (VSB pulled below ground by the same edge) stay listed in signoff/pending.

Every device that sits between a 3.6 V supply and ground also reads a few millivolts above 3.6 V,
because the supplies ring through their 1 ohm source resistance on each edge.
