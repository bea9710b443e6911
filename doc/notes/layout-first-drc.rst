First DRC runs of the drawn core
================================

The first cuts of the ring and the pump failed the kit's DRC deck on a handful of rules. Each is kept
here with its cause and the fix in ``layout/core.py``.

* Gates had no contact. The kit's nmosHV and pmosHV PCells stop their poly 0.18 um past the active
  area, so every device gets a poly strap outside the active area with one contact, at least 0.14 um
  from it (Cnt.e), and a Metal1 line down to its track.
* NW.e1. Inside ThickGateOx the n-well must reach 0.62 um past an ntap, not the 0.24 um that the PCell
  draws, so the wells are extended over the rail.
* M1.d and M2.d to M4.d. A lone 0.29 um via pad is under the minimum metal area (0.09 um2 on Metal1,
  0.144 um2 above), so stack pads are stretched to 0.29 um by 0.52 um or more, and tracks run 0.2 um
  past their last via.
* M1.b and M2.b notches. A tap's Metal1 stuck out past a rail next to a finger, and two via pads on one
  0.2 um wire sat 0.18 um apart. The rails now cover the taps' Metal1 whole, and such pads overlap.
* pSD.b. The pSD of two adjacent PMOS PCells were 0.15 um apart, under the 0.31 um space, so one pSD
  rectangle joins them.

* Splitting an rppd changes its value. The kit adds a head of about 70 ohm at each end of every
  segment, so the regulator's straight segments are slightly shorter than 1/n of the bent original
  (250.41 um for 250 um, for example) and match it within 0.01%.
* gdstk takes rotations in radians. A tap placed with ``rotation=90`` came out tilted and raised dozens
  of odd errors, so rotations are written as multiples of ``math.pi / 2``.

A trap of the sign-off configuration, too: a row of a block that runs from DRAIN alone failed with
"the deck of bench ring never uses {vdd}", because VS takes no part in it. The row now gives that
reason, and the ring, pump and regulator configurations all carry one.
