Model pump deck: no ring, then no operating point
=================================================

The model's pump deck first held DRAIN at 1.6 V from the start. The ring never ran, because a drain
held inside the detector's hysteresis band (about 1.1 V to 1.8 V) leaves FSEN low at the operating
point, and FSEN gates the ring. The deck now starts DRAIN at VBAT, as a supply loss does, so FSEN rises
before DRAIN moves to the regulation point at 4 us.

With GATE held at 1.0 V from the start, the operating point then failed (gmin and source stepping
both gave up, "timestep too small" on NB). Starting GATE at 1.8 V and taking it to 1.0 V from 0.2 us
to 0.5 us converges at every corner, and the start current is read from 2.5 us to 4 us.

Two traps of the bench itself:

* ngspice reads ``$&index.txt`` as a variable named ``index.txt``. The block decks write their
  tables to files without an extension (``regulator_0``) through a ``set`` variable.
* A command bench's ngspice finds the kit's OSDI models only through the start-up file that signoff
  points to with ``SPICE_USERINIT_DIR``. Run outside signoff, the decks stop on "unknown model type
  psp103va".
