Sizing tables
=============

``make tables`` sweeps sg13_hv_nmos and sg13_hv_pmos (W = 10 um, L from 0.45 to 4 um, VDS = 0.8 V) and
an hv inverter (2 um / 0.5 um over 1 um / 0.5 um) in ngspice at the three corners, and writes gm/ID and
delay tables into ``build/tables``. The scripts are in ``sizing/``. The table code has known-answer tests
in ``tests/test_tables.py``.

Operating points of the main devices as sized, read from the typical tables (27 C):

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
     - VGS
     - gm/ID
   * - NB mirror unit
     - 2 um / 4 um
     - 0.5 uA
     - 0.71 V
     - 10.8 /V (moderate inversion)
   * - PB mirror unit
     - 4 um / 4 um
     - 0.5 uA
     - 0.83 V
     - 9.1 /V
   * - Regulator steering pair
     - 40 um / 1 um
     - 1 uA each
     - 0.55 V
     - 26.8 /V (weak inversion)
   * - Ring stage switch (NMOS)
     - 0.5 um / 0.5 um
     - 1 uA
     - 0.72 V
     - 13.5 /V

The mirror units sit in moderate inversion, so the beta multiplier's current is nearer the square law
than the weak-inversion formula gives, which is why its resistor is about 220 kohm rather than 139 kohm.
The steering pair is in weak inversion so that its transition is set by the degeneration resistors.

The hv inverter table gives about 1.2 ns into 50 fF at 1.6 V, so a ring stage's period is set by its
starve current into the 60 fF timing cap and not by the switches: ten transitions of C x V/2 / (2 I_B)
give about 0.5 us at DRAIN = 1.6 V, near the 2 MHz seen in the failsafe runs.
