VS and VH detectors on DRAIN
============================

The hold-off now needs both supplies, through one detector for each on DRAIN. Each attempt below was
run on the schematic bias, in the detect bench unless another run is named.

VS pull-up through two diodes
-----------------------------

Two PMOS diodes from DRAIN put the VS-gated pull-up in weak inversion, which cost only 1.6 nA in
standby (DC, fast at 27 C, VBAT = 3.6 V). At slow_cold with DRAIN at 3.0 V the same stack gave a few
picoamps, and HOLD fell only once VS had reached 0.06 V. A 2500 um long PMOS gated by VS in strong
inversion was tried next. Its gate capacitance coupled the VS ramp into VSB, which rose 60 mV above
DRAIN on the slow ramp at typical, and HOLD fell at 0.46 V. The pull-up is now a small PMOS on VS below
one 400 um long PMOS diode. Its current stays within a factor of about 6 over corners, and the diode's
own gate capacitance only slows VE.

Supply-gated channels pulled VSB and VHB below ground
-----------------------------------------------------

In failsafe_low at typical the first version read 4.04 V on the readout of VHB, because the channel of
the 50 um long NMOS gated by VH pulled VHB to -0.74 V as VH fell in 1 us. VSB went to -0.46 V the same
way. Every long device gated by VS or VH now sits behind a diode (XV8) or is small (XW2, XV3), and
failsafe_low at typical then read 3.78 V on the start-up. That came from the 50 um PMOS gated by HOLD,
whose channel pulled STX to -0.48 V as HOLD fell. A small switch (XS1) on HOLD now sits above the long
current source (XS2), whose gate is static.

VH return at a regulated drain
------------------------------

With the NMOS stack alone, the VH return read 1.48 V with DRAIN at 1.6 V at typical, below the
specification's 1.8 V. The stack cannot pull VHB below its diode drops, and the readout let go as soon as
VN1 came within a threshold of DRAIN. Once HOLD has fallen, XW5 now takes the stack off VHB, and a
return comparator (XW11, gated one diode under VH and enabled by NB) pulls VHB to ground. Its first
sizing let VH rise to 2.85 V at slow_cold before HOLD returned. The diode was moved to its zero
temperature coefficient current (I_B/2) and XW11 made weak, which gave 2.18 to 2.55 V over the three
corners.

HOLD stuck half way at slow_cold
--------------------------------

The NOR reads VHB against VN1, and at slow_cold the two diodes of the stack held VN1 near 1.1 V on
picoamps. HOLD sat at 1.1 V, the start-up and the hold-off both conducted, and the core never ran, so
HOLD never returned. An NMOS from VN1 to ground gated by VHB fixed that but pulled the VH detect level
down to 1.43 V at slow_cold, because it also worked while VHB was only rising. It is now gated by
HOLDB (XW14), so it acts only once HOLD has fallen, and VH falls at 1.87 V there.

The gate of XW11 floated at 4.4 V at slow_cold once VHB rose, pumped by XW11's own channel with the core
off. A diode from VG back into VH (XW13) now caps it. With a 1 um diode the standby bench at slow_cold
(-40 C) found no operating point ("timestep too small"). A 10 um diode runs, at 1.9 nA.

HOLD came back when DRAIN fell to 1.6 V
---------------------------------------

Until the core runs, VSB reaches only VE, a diode under DRAIN, and the NOR with 1 um PMOS read that as
low. When DRAIN moved to 1.6 V in the detect bench at typical, HOLD returned with VS at 0 V. The NOR's
PMOS were made 10 um long, so VSB at VE reads as high. The NOR input on VSB is 20 um long, because VSB
rests a diode drop (about 0.5 V) above ground, and a 4 um input leaked 10 nA in standby with VBAT at 3.6
V (DC, typical and fast at 27 C).

The 10 um pair then left its middle node NOR1 5.9 V from DRAIN when the switch pulled DRAIN down in
switching (typical, VH = 3.6 V). With 2 um PMOS that was gone, but VS fell only at 0.41 V in the detect
bench at fast_hot. The pair is now 5 um long, which gives 0.51 V there and 3.71 V at worst in switching,
on XS2 as DRAIN falls.

VHB above DRAIN on a rising VH
------------------------------

In a scratch run of the whole circuit at fast_hot (VS present, IN low, VH falling at 5 us and rising
from 0 to 3.6 V in 1 us at 9 us, DRAIN still at VBAT, extracted core), VHB rose 0.21 V above DRAIN while
VH rose, and XW5, XW11 and XL6 saw 3.80 V from VHB to VSS. XW1 is in its linear region with VHB at
DRAIN, and its gate ramp pushes about 0.16 uA of channel charge into VHB for the whole edge, more than
XW1 conducts back at a few tens of millivolts. A 0.1 pF and a 0.3 pF capacitor on VHB cut the overshoot
only to 197 mV and 174 mV. The 0.1 pF one (XC1) also moved the VH detect level at slow_cold to 1.78 V.
When it was taken out again, failsafe_low at slow_cold found no operating point ("timestep too small"),
so it is back. That run also converged without XW13, or with a 200 um XV1, so the operating point at
slow_cold is close to failing. A small switch on VH above a long current source with a static gate would
avoid the charge. The source tried was a mirror of the VS pull-up diode, cut by HOLDB once HOLD falls.
With a mirror ratio of about 33 it gave VH levels of 1.89 to 2.57 V at fast_hot and slow_cold, but at
typical the detect bench started with HOLD low and never found a crossing, so that version was not kept.
This case is still open.

Once the benches held HOLD, PB and the driver's latch with ``.ic`` while the operating point is solved
(see the note on the operating point), failsafe_low at slow_cold found its operating point without
XC1, and XC1 was taken out. The VH detect level at slow_cold then read 1.87 V in the detect bench, but
vh_loss at fast_hot stopped on the VH return ("timestep too small" at 45.6 us, node drain), so XC1 is
back and the VH detect level at slow_cold stays just under 1.8 V.

VP lifted to 7.5 V as VS returned
---------------------------------

In vs_loss at typical with IN low (extracted core, whole circuit) the VS input NMOS XV4 was 1.5 um by
70 um and XV5 0.5 um by 70 um. As VS came back, their channels drew charge from the floating node VP
under the diode XV8 and lifted it to 7.5 V, 7.2 V with IN high. A 0.2 pF capacitor on VP only brought
it to 4.4 V and slowed the turn-on to 21.9 us. XV4 is now 0.3 um by 15 um and XV5 0.3 um by 45 um, the
same W/L with about a twentieth of the gate area. The same run then read 3.58 V at worst, and the
detect levels stayed inside 0.5 to 0.9 V at the three corners.
