# towdrive

towdrive is a failsafe low-side gate driver for IHP SG13G2. In normal use it level-shifts a 1.2 V logic
input and drives the gate of an hv NMOS switch that sinks a 90 ohm load from a 3.0 to 3.6 V rail, with
nanoamp standby current. When the logic supply VS or the driver supply VH is lost, or both are, a section
powered only from the switch drain turns the switch on within 40 us and regulates the drain between 1.3
and 1.9 V, so the load stays on and the drain keeps feeding the circuit that holds it there. A supply
monitor on DRAIN watches each supply, and the switch follows IN again once both are back, in either order.
`doc/design.rst` gives the mode table and the detect levels.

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
   supply_monitor  bias --NB/PB--> ring --PHI/PHIB--> pump --I_CH-->+         |
   (VS, VH -> HOLD) (beta mult.,  (5 starved  (doubler, VCP  |                |
                    hold-off,      stages)     limiter,      +<--I_DIS-- regulator
                    FSEN)                      blocking switch)   (drain sense,
                                                                   C_COMP 10.8 pF)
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
| supply_monitor | `cells/supply_monitor.spice` | no | schematic with estimated wire loads |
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

The figures below come from one full `make test` run of commit 347b455 on the development machine
(2026-12-23, `signoff run` on each configuration), with the ring, pump and regulator simulated from
their extracted layout (Magic, capacitance only) and the level shifter, driver, supply monitor, bias and
switch as schematics with estimated wire loads. signoff labels such mixed runs "on the schematic". The
verdict was `SIGNOFF FAIL` for `signoff/towdrive.toml` in that run only because the new detect rows
were not yet listed in `signoff/pending`; every locked row was met, the four planted circuit faults
(the new one in the supply monitor among them) and the ring's layout fault were caught, and the three
drawn blocks ended `SIGNOFF PASS`. The clean-clone CI run of 5f84789 gave the same figures for every
row, and `doc/datasheet.rst` carries its full table, with the rows still missed marked as such.

| Row | Limit | Worst | Where | Typical |
|---|---|---|---|---|
| Switch on after supply loss (failsafe_on) | at most 40 us | 22.0 us | slow_cold | 15.8 us |
| Drain settles, IN low (settle_low) | at most 40 us | 25.6 us | slow_cold | 19.0 us |
| Regulated drain, lowest (drain_min_low) | at least 1.3 V | 1.471 V | fast_hot | 1.560 V |
| Regulated drain, highest (drain_max_low) | at most 1.9 V | 1.679 V | slow_cold | 1.575 V |
| Regulated drain with mismatch, lowest | at least 1.3 V | 1.447 V | fast_hot sample 1 | |
| Regulated drain with mismatch, highest | at most 1.9 V | 1.700 V | slow_cold sample 2 | |
| Drain ripple, IN low (ripple_low) | at most 150 mV | 18.1 mV | slow_cold | 15.6 mV |
| Failsafe current from the drain | at most 20 uA | 11.7 uA | typical | 11.7 uA |
| Standby current, 27 C (standby_current) | at most 50 nA | 9.81 nA | fast_hot temp=27 | 4.57 nA |
| Delay IN to drain on, VS = 1.08 V (delay_on) | at most 300 ns | 17.9 ns | slow_cold vdd=1.08 | 13.0 ns |
| Loop overshoot ratio (loop_stability) | at most 0.3 | 0.064 | typical | 0.064 |
| Model against transistors (model_agreement) | at most 50 mV | 2.2 mV | fast_hot | 0.21 mV |
| VS lost alone, IN low: switch on (vs_loss_on) | at most 40 us | 21.8 us | slow_cold | 15.5 us |
| VS lost alone, IN low: drain settled (vs_loss_settle) | at most 40 us | 25.2 us | slow_cold | 18.6 us |
| VS lost alone: relapses (vs_loss_relapse) | 0 | **1** | fast_hot, IN low | 0 |
| VS lost alone: VH current (vs_loss_vh_current) | at most 1 uA | 0.35 uA | fast_hot | 0.25 uA |
| VH lost alone: drain settled (vh_loss_settle) | at most 40 us | 24.8 us | slow_cold | 18.2 us |
| VH sag to 1.65 V, IN high: drain (vh_sag_drain_max_high) | at most 1.9 V | 1.045 V | fast_hot | 0.806 V |
| VH sag to 1.65 V, IN low: switch on (vh_sag_on) | at most 40 us | **no turn-on** | slow_cold | 19.6 us |
| Slow decay, IN high: drain above 1.9 V (slow_loss_high_above) | at most 40 us | 26.3 us | fast_hot | 2.2 us |
| VS detect level, falling / returning | 0.5 to 0.9 V | 0.528 / **none at 1.3 V** | fast_hot / slow_cold | 0.607 / 0.691 V |
| VH detect level, falling / returning | 1.8 to 2.7 V | **1.758** / **none at 1.3 V** | slow_cold | 2.079 / 2.342 V |
| VS detect time, DRAIN at VBAT / 1.9 V | 5 / 20 us | 1.42 / **over 30** us | fast_hot / slow_cold | 1.12 / 1.15 us |
| VH detect time, DRAIN at VBAT / 1.9 V | 5 / 20 us | **9.40** / **over 30** us | slow_cold / every corner | 6.89 us / over 30 us |
| Standby, VBAT 3.6 V over VH 3.0 V | at most 50 nA | **168 nA** | slow_cold temp=27 | 159 nA |
| Highest device voltage, vh_loss (device_peak_vh_loss) | at most 3.7 V | **3.818 V** | fast_hot | 3.472 V |

Figures in bold miss their row and are listed in `signoff/pending` with their causes. They all trace to
the VH pull-up XW1, a PMOS from DRAIN gated by VH, and to the NOR that forms HOLD, which are unchanged
in the supply monitor. The design note on the attempts at a VH detector that does not ride on DRAIN
records the replacements that were tried.
The behavioural model (`doc/model.rst`) takes its parameters from block runs at each corner, and its
regulated drain agrees with the whole circuit within 2.2 mV at every corner in the same run. Its sweeps
of VBAT, load and temperature, the 30-sample mismatch run and the other runs kept outside CI are in
`doc/records.rst`. The check of every MOS device's own terminal voltages (`doc/benches.rst`) runs in
every whole-circuit bench, and its rows ask for at most 3.7 V across any hv device in a run, 3.6 V over
the run's last 10 us, and no n-well below -0.3 V.

## Running it

The project needs ngspice (45 was used), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (each makes a virtual environment in `build/` first):

| Command | What it does |
|---|---|
| `make failsafe` | The main job: the supply-loss bench with IN low at the typical corner, printing its figures |
| `make test` | Builds the sizing tables, draws the core and checks its substrate ties (`make latchup`), runs the Python tests, then `signoff run` on each configuration in `signoff/` |

| Command | What it does |
|---|---|
| `make layout` | Draws the ring, pump and regulator into `build/gds` (also part of `make test`) |
| `make blocks CORNER=slow_cold` | Each block's own bench at one corner, the drawn ones on their extracted layout |
| `make records` | The runs kept outside CI: slow VBAT rise, 0.4 V VBAT drop |
| `make crossings` | failsafe_low, failsafe_high and switching at slow and 85 C and at fast and -40 C |
| `make sequences` | VS and VH lost in turn and returned in either order, slow decays and sags of one supply, at typical |
| `make sweeps` | The model's block runs at each corner and temperature, then its sweeps into `build/model/sweep.csv` |
| `make curves` | The datasheet's curves into `doc/plots/`, from a typical failsafe_low run and the sweeps |
| `make mismatch` | 30 fixed-seed mismatch samples of failsafe_low at typical, about an hour at three runs at once |
| `make latchup` | Checks that every part of N+Activ in the drawn blocks is within 20 um of a substrate tie (LU.b; also part of `make test`) |
| `make picture` | Redraws `doc/core.png` from the GDS |
| `make tables` | Writes the gm/ID and delay tables into `build/tables` |

The results of `make records`, `make crossings`, `make sequences`, `make sweeps` and `make mismatch` are kept in
`doc/records.rst`. CI runs `.ci/run`,
which installs what it uses, calls `make test`, prints `signoff/pending` and fails on `SIGNOFF FAIL`.

The clean-clone `.ci/run` of 7508c5a (empty HOME, 8 cores) took 2135 s of wall time and 211 CPU
minutes, and one of fe694a2 an hour earlier 2247 s and 227 CPU minutes. Both are over the 30 minutes and 3 CPU-hours aimed at, and `signoff/pending` lists them.
`doc/notes/ci-wall-time.rst` gives the history. slow_loss at fast_hot is the longest run, and it starts
only after the locked rows' benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit per block, and the top cell |
| `layout/` | The gdstk script of the drawn core, the script of its picture and the check of its substrate ties |
| `benches/` | The sign-off benches (plain ngspice decks), their waveform and device-voltage figures, the block benches, and the runs kept outside CI in `benches/records/` |
| `model/` | The behavioural model, its block decks, the model bench and the sweeps |
| `sizing/` | The gm/ID and delay sweeps |
| `signoff/` | The configurations, the locked limits and the pending list |
| `doc/` | The datasheet and its curves, the design, the model, the design review table, the recorded runs, sizing notes and one note per design failure |
| `tests/` | Tests of the project's own measurement and table code, and the planted faults in `tests/faults/` |

What is not built yet (the current limit and the thermal shutdown) is listed in `signoff/pending`, which
CI prints, with every plan budget not yet met and every device row not yet met.
