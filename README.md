# towdrive

towdrive is a failsafe low-side gate driver for IHP SG13G2. In normal use it level-shifts a 1.2 V logic
input and drives the gate of an hv NMOS switch that sinks a 90 ohm load from a 3.0 to 3.6 V rail, with
nanoamp standby current. When the logic supply VS and the driver supply VH are lost, a section powered
only from the switch drain turns the switch on within 40 us and regulates the drain between 1.3 and 1.9 V,
so the load stays on and the drain keeps feeding the circuit that holds it there.

```
          VS        VH                                          VBAT
          |         |                                             |
   IN --> level_shifter --A/AB--> driver --------GATE------+    90 ohm
                                   ^   (VMAX well,         |      |
                                   |    handover)          +--> switch --- DRAIN
                                 FSEN                      |    (hv NMOS,     |
                                   |                       |     300 um)      |
   DRAIN --+------------+-----------+------------+         |      |           |
           |            |           |            |         |     PGND         |
         bias  --NB/PB--> ring --PHI/PHIB--> pump --I_CH-->+                  |
     (beta mult.,   (5 starved    (doubler, VCP     |                         |
      kick start,    stages)       limiter,         +<--I_DIS-- regulator <---+
      VS hold-off,                 blocking switch)             (drain sense,
      FSEN)                                                      C_COMP 8 pF)
```

In failsafe the pump sources I_CH from its reservoir VCP into GATE, and the regulator sinks I_DIS from
GATE once DRAIN falls toward 1.6 V. The switch closes the loop, and the gate capacitance with C_COMP is its
dominant pole. Each block is one hand-written subcircuit in `cells/`, and `cells/towdrive.spice` holds
only instances.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| IN | input | 0 to VS | Switch command, high turns the switch on |
| VS | supply | 1.08 to 1.32 V | Logic supply, also the failsafe hold-off |
| VH | supply | 3.0 to 3.6 V | Driver supply |
| DRAIN | inout | 0 to 3.6 V | Switch drain, and the only supply in failsafe |
| PGND | ground | 0 V | Switch source, carries the load current |
| VSS | ground | 0 V | All other circuits and the substrate |

## Results

RESULTS_TABLE

## Running it

The project needs ngspice (45 was used), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each makes a virtual environment in `build/` first):

| Command | What it does |
|---|---|
| `make failsafe` | The main job: the supply-loss bench with IN low at the typical corner, printing its figures |
| `make test` | Builds the sizing tables, runs the Python tests, then `signoff run` on each configuration in `signoff/` |

`make blocks CORNER=slow_cold` runs each block's own bench in `benches/blocks/` at one corner, and
`make tables` writes the gm/ID and delay tables into `build/tables`. CI runs `.ci/run`, which installs
what it uses, calls `make test`, prints `signoff/pending` and fails on `SIGNOFF FAIL`.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit per block, and the top cell |
| `benches/` | The sign-off benches (plain ngspice decks), their waveform figures, and the block benches |
| `sizing/` | The gm/ID and delay sweeps |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | The design review table, sizing notes and one note per design failure |
| `tests/` | Tests of the project's own measurement and table code |

What is not built yet (the behavioural model and datasheet, the drawn core, planted faults, the current
limit and thermal shutdown) is listed in `signoff/pending`, which CI prints.
