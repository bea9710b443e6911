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

All figures below come from one run of `.ci/run` on a clean clone (2026-12-22, the commit that put the
start-up PMOS XS2 and XH1 in a well on WEAK, `signoff run signoff/towdrive.toml` inside `make test`).
The ring, pump and regulator were simulated from their extracted layout (Magic, capacitance only), and
the level shifter, driver, bias and switch as schematics with estimated wire loads. signoff labels such
mixed runs "on the schematic". No figure comes from the model, which is not built yet. "Worst" is the
worst over typical, slow_cold and fast_hot, and over four fixed-seed mismatch samples at each where the
row asks. The verdict of that run was `SIGNOFF OPEN`: every locked row but `model_agreement` is met,
and that one is open because the model does not exist yet. The three drawn blocks' own configurations
ended in `SIGNOFF PASS`.

| Row | Limit | Worst | Where | Typical |
|---|---|---|---|---|
| Switch on after supply loss (failsafe_on) | at most 40 us | 14.3 us | slow_cold | 10.8 us |
| Drain settles, IN low / IN high | at most 40 us | 16.8 / 17.1 us | slow_cold | 13.0 / 12.9 us |
| Regulated drain, lowest | at least 1.3 V | 1.469 V | fast_hot | 1.558 V |
| Regulated drain, highest | at most 1.9 V | 1.679 V | slow_cold | 1.576 V |
| Regulated drain with mismatch | 1.3 to 1.9 V | 1.431 to 1.701 V | fast_hot, slow_cold | |
| Drain ripple, peak to peak, IN low / IN high | at most 150 mV | 20.5 / 23.3 mV | fast_hot, slow_cold | 17.7 / 17.7 mV |
| Ring frequency, highest cycle | at most 5 MHz | 3.03 MHz | fast_hot | 1.93 MHz |
| Switch gate peak, failsafe IN low / IN high | at most 3.7 V | 1.58 / 3.60 V | fast_hot | 1.48 / 3.30 V |
| Switch gate peak, switching | at most 3.7 V | 3.600 V | fast_hot | 3.300 V |
| Delay IN to drain, on / off (VS = 1.08 V) | at most 300 ns | 9.6 / 4.6 ns | slow_cold | 7.2 / 4.4 ns |
| Failsafe current from the drain | at most 20 uA (typical) | | | 11.3 uA |
| Standby current, 27 C | at most 50 nA | 2.21 nA | fast_hot | 1.63 nA |
| Standby current, fast_hot at 85 C (stretch) | at most 200 nA | 12.8 nA | fast_hot | |
| Bias start, IN low / IN high | at most 40 us | 1.51 / 1.51 us | slow_cold | 1.47 / 1.47 us |
| Bias core current | at least 100 nA | 357 nA | slow_cold | 474 nA |
| Loop overshoot ratio after a 0.1 V VBAT step | at most 0.3 | 0.077 | fast_hot | 0.068 |

The project's own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| slow_loss: switch on after VS falls through 0.4 V | 0 to 40 us | 0 us (on as VS passes 0.42 to 0.56 V) | every corner |
| slow_loss: settled drain | 1.3 to 1.9 V | 1.527 to 1.679 V | fast_hot, slow_cold |
| Delay IN to drain with VH at 3.0 V and 3.6 V, on / off | at most 300 ns | 9.6 / 4.9 ns | slow_cold |
| VH less GATE at the end of the on pulse | -0.05 to 0.1 V | 3 uV | |
| Drain at the end of the on pulse | at most 0.4 V | 0.302 V | fast_hot, VH = 3.0 V |
| Standby current with VBAT 3.6 V over VH 3.0 V, 27 C | at most 50 nA | 2.56 nA | fast_hot |

The drawn blocks' own rows, each on its extracted layout alone: the ring runs at most 2.41 MHz
(`ring_frequency_block`, fast_hot), VCP stands at least 0.48 V above GATE (`vcp_headroom_block`,
fast_hot), and V_REG lies between 1.511 and 1.678 V (`v_reg_block`, fast_hot and slow_cold).

Further figures of the failsafe benches in the same run: the current into the dead VH pin reaches 0.23 uA
(ring-period average, fast_hot) while DRAIN falls, which is displacement current through the gates of the
start-up PMOS gated by VH, and VCP peaks at 3.60 V (fast_hot, where DRAIN starts at 3.6 V). The check of
every MOS device's own terminal voltages (`device_hv_v` and `device_lv_v`, see `doc/benches.rst`) came
after that run and has no rows yet. In single `signoff sim` runs at typical with the extracted core, the
hv devices reach 5.30 V in switching at VH = 3.6 V and 4.31 V in failsafe_low, against 3.6 V, and the lv
devices 1.20 V. The devices over the limit are listed in `signoff/pending`. The runs kept outside CI
(start-up without the kick capacitors, a slow VBAT rise, a 0.4 V VBAT drop, and the crossings of process
and temperature) are in `doc/records.rst`.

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

On 8 cores the whole of `.ci/run` took 1720 s of wall time and 137 CPU minutes in that clean-clone
run, while the runs of `make records` shared the machine. An earlier clean-clone run of the same
benches, with one other simulation beside it, took 1455 s and failed only on a solver stop that the
WEAK well then removed. One failsafe_low run takes 5.1 minutes of CPU time at slow_cold and 6.5 at
fast_hot with one ngspice thread (`time` on `signoff sim` outside CI, extracted core), above the 4
minutes aimed at, because the extracted regulator brings about 450 wiring capacitors.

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
