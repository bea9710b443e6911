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

## Blocks

| Block | Subcircuit | Drawn | In the whole-circuit benches |
|---|---|---|---|
| level_shifter | `cells/level_shifter.spice` | no | schematic with estimated wire loads |
| driver | `cells/driver.spice` | no | schematic with estimated wire loads |
| bias | `cells/bias.spice` | no | schematic with estimated wire loads |
| ring | `cells/ring.spice` | yes, `layout/core.py` | extracted layout |
| pump | `cells/pump.spice` | yes, `layout/core.py` | extracted layout |
| regulator | `cells/regulator.spice` | yes, `layout/core.py` | extracted layout |
| switch | `cells/switch.spice` | no | schematic with estimated wire loads |

The drawn core (ring, pump, and regulator with C_COMP) is one gdstk script that places the kit's PCells
and wires them by hand. Each drawn block has its own analog configuration (`signoff/ring.toml`,
`signoff/pump.toml`, `signoff/regulator.toml`) with DRC, LVS and one row from its block bench on the
extracted netlist. `doc/core.png`, made by `layout/picture.py` from the GDS, shows it.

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

All figures below come from one run of `.ci/run` on a clean clone (2026-12-22, the commit that set
L = 0.6 um on the ring and pump NMOS, `signoff run signoff/towdrive.toml` inside `make test`), simulated
on the schematic with estimated wire loads. None comes from an extracted layout or from the model, which
are not built yet. "Worst" is the worst over typical, slow_cold and fast_hot, and over four fixed-seed
mismatch samples at each where the row asks. The verdict of that run was `SIGNOFF OPEN`: 27 of 28 rows
are met, and `model_agreement` is open because the model does not exist yet.

| Row | Limit | Worst | Where | Typical |
|---|---|---|---|---|
| Switch on after supply loss (failsafe_on) | at most 40 us | 10.2 us | slow_cold | 6.7 us |
| Drain settles, IN low / IN high | at most 40 us | 12.5 / 12.3 us | slow_cold | 8.7 / 8.3 us |
| Regulated drain, lowest | at least 1.3 V | 1.469 V | fast_hot | 1.555 V |
| Regulated drain, highest | at most 1.9 V | 1.678 V | slow_cold | 1.574 V |
| Regulated drain with mismatch | 1.3 to 1.9 V | 1.468 to 1.731 V | fast_hot, slow_cold | |
| Drain ripple, peak to peak | at most 150 mV | 21.9 mV | slow_cold | 19.2 mV |
| Ring frequency, highest cycle | at most 5 MHz | 3.17 MHz | fast_hot | 2.03 MHz |
| Switch gate peak, failsafe IN low / IN high | at most 3.7 V | 2.26 / 3.60 V | slow_cold, fast_hot | |
| Switch gate peak, switching | at most 3.7 V | 3.600 V | fast_hot | 3.300 V |
| Delay IN to drain, on / off (VS = 1.08 V) | at most 300 ns | 9.6 / 4.6 ns | slow_cold | 7.1 / 4.4 ns |
| Failsafe current from the drain | at most 20 uA (typical) | | | 11.9 uA |
| Standby current, 27 C | at most 50 nA | 1.94 nA | fast_hot | 1.26 nA |
| Standby current, fast_hot at 85 C (stretch) | at most 200 nA | 12.9 nA | fast_hot | |
| Bias start, IN low / IN high | at most 40 us | 0.45 / 0.55 us | fast_hot | 0.35 / 0.54 us |
| Bias core current | at least 100 nA | 357 nA | slow_cold | 474 nA |
| Loop overshoot ratio after a 0.1 V VBAT step | at most 0.3 | 0.058 | fast_hot | 0.052 |

The project's own figures from the same run: the current into the dead VH pin stays below 0.071 uA
(ring-period average, fast_hot), VCP peaks at 3.60 V (fast_hot, where DRAIN starts at 3.6 V), and the
stress bound reads up to 3.92 V (switching at fast_hot), above the 3.6 V aimed at. That bound takes any
two nets, not the terminals of one device, and a per-device check is listed as open in
`signoff/pending`. The gate peak of 2.26 V with IN low comes from the power-up at the start of the bench
(see `doc/notes/power-up-gate-glitch.rst`).

## Running it

The project needs ngspice (45 was used), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each makes a virtual environment in `build/` first):

| Command | What it does |
|---|---|
| `make failsafe` | The main job: the supply-loss bench with IN low at the typical corner, printing its figures |
| `make test` | Builds the sizing tables, runs the Python tests, then `signoff run` on each configuration in `signoff/` |

| Command | What it does |
|---|---|
| `make layout` | Draws the ring, pump and regulator into `build/gds` (also part of `make test`) |
| `make blocks CORNER=slow_cold` | Each block's own bench at one corner, the drawn ones on their extracted layout |
| `make records` | The runs kept outside CI: slow VBAT rise, 0.4 V VBAT drop, start-up without the kick capacitors |
| `make crossings` | failsafe_low, failsafe_high and switching at slow and 85 C and at fast and -40 C |
| `make picture` | Redraws `doc/core.png` from the GDS |
| `make tables` | Writes the gm/ID and delay tables into `build/tables` |

The results of `make records` and `make crossings` are kept in `doc/records.rst`. CI runs `.ci/run`,
which installs what it uses, calls `make test`, prints `signoff/pending` and fails on `SIGNOFF FAIL`.

CI_TIME_PLACEHOLDER

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit per block, and the top cell |
| `layout/` | The gdstk script of the drawn core and the script of its picture |
| `benches/` | The sign-off benches (plain ngspice decks), their waveform figures, the block benches, and the runs kept outside CI in `benches/records/` |
| `sizing/` | The gm/ID and delay sweeps |
| `signoff/` | The configurations, the locked limits and the pending list |
| `doc/` | The design, the design review table, the recorded runs, sizing notes and one note per design failure |
| `tests/` | Tests of the project's own measurement and table code, and the planted faults in `tests/faults/` |

What is not built yet (the behavioural model and datasheet, the model-moving fault, the current limit
and thermal shutdown) is listed in `signoff/pending`, which CI prints, with every plan budget not yet met.
