Pump: BG and VHI lifted above 3.6 V on the switching edges
==========================================================

In the switching bench at fast_hot (VBAT and VH at 3.6 V, extracted core) the per-device check read
3.87 V on XMBN, the NMOS that opens the pump's blocking switch in failsafe. In IN-low standby VCP, VHI
and BG all sit at VBAT. When IN rises, GATE swings from 0 to 3.6 V under XMBQ, the pull-up that holds
BG at VHI while GATE is low. XMBQ was 0.5 um by 10 um, and its channel charge was pushed into BG and
VHI as GATE rose, faster than its 300 kohm could return it. Once GATE passes VCP less a threshold
neither well switch conducts, so GATE then coupled VHI, and BG with it, to 3.69 V through the junctions
in the VHI well, where it stayed for microseconds.

What was tried, each in the same switching run at fast_hot:

* A 40 fF gate capacitor from BG to VHI: 3.79 V. VHI itself was floating and moved with BG.
* A 20 fF gate capacitor from BG to ground: 3.75 V.
* An NMOS cascode under XMBN with its gate on VHI: still 3.87 V, now across the cascode's own drain
  junction to the substrate, since BG itself was high.

Fix: XMBP and XMBQ are 2 um long instead of 10 um, so each carries a fifth of the channel charge and
has five times the drive, and two 2 um by 4 um NMOS gate capacitors (about 40 fF) hold VHI against the
GATE coupling. The switching run at fast_hot then read 3.655 V at worst on XMBN, on the edge, and the
failsafe_low run at typical kept its figures (turn-on 14.32 us, drain 1.559 to 1.575 V) with
11.79 uA from the drain instead of 11.34 uA, the extra current being the short pull-ups working
against XMBN in failsafe.

The stage drivers had a related fault. Each is a NOR with two PMOS in series, the phase on the DRAIN
side and STOP next to the output. Whenever STOP cut the pair the middle node was left at DRAIN, and at
the start of a loss at fast_hot it lagged the falling DRAIN while the output was held at ground, so
XMD2B saw 3.77 V (failsafe_low, fast_hot, extracted core). STOP now sits on the DRAIN side and the
phase next to the output, which gives the same NOR. The same run then read 3.654 V at worst, on the
STOP inverter, with every row met, and the drawn pump stays DRC and LVS clean.
