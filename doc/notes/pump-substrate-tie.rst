Substrate ties of the pump's NMOS row
=====================================

LU.b of the kit's layout rules (section 7.2, latch-up) asks that every part of N+Activ outside NWell lie
within 20 um of a substrate tie. The kit's KLayout deck, which signoff's DRC runs, judges whole shapes:
a shape with any part within reach passes there.

Cause: the pump's NMOS row had ties only at its two ends and in the middle of its centre group, so the
left source of that group's first device, the 1 um nmosHV switch on FSEN, lay 21.0 um from the nearest
tie (figure of ``layout/latchup.py`` on the layout of that time). signoff's DRC passed it.

Fix: a 1 um ptap1 on VSS at the left end of the centre group, 1.2 um from that device, with the devices
where they were. ``layout/latchup.py`` now reads each part of N+Activ in every drawn block, and
``make latchup`` fails the build on a part out of reach. In the clean-clone CI run of dc4834b the
pump's farthest part was 11.1 um from a tie (drawn GDS), and the pump configuration ended SIGNOFF PASS
(DRC, LVS, extraction and its block row at the three corners, on the extracted netlist).
