# padbalancer

padbalancer is an inter-pulse charge control (IPCC) hard macro for an implantable neural
stimulator in SKY130. After every biphasic pulse it pulls the voltage on the electrode's double
layer (the residue) back inside a ±100 mV safety window, and it needs no voltage reference to do
so. An inverting amplifier of gain 31 senses the electrode against a mid-rail reference and drives
the common gate of a complementary class-B source-follower pair whose sources sit on the electrode.
A driver conducts only when the residue exceeds its own threshold divided by the gain plus one, so
the two thresholds set the window edges (about 43 and 48 mV) and the compensation current falls as
the residue shrinks. The macro sleeps while the stimulator fires and wakes within 50 us of the gap's
start. The principle is that of chapter 6 of the dissertation "Design and Implementation of
Cause-Based and Consequence-Based Control Circuits for Active Charge Balancing in CMOS Integrated
Neural Stimulator".

```
 VDDL ─┐
 EN ──[pb_ls]── EN5, EN5B ──┬───────────────┬─────────────────────────────┐
                            │               │                             │
                       [pb_bias]──IB──►[pb_vref]──VREF──►┌──── pb_core ─────────────────────────┐
                            │          divider+buffer    │ [pb_amp]  OTA, R1, T-network, clamp ─VO┐
                            └──────────IB───────────────►│ [pb_driver] release delay, park/pass, ├─► E
                                                         │             MN and MP on E            │
                                                         └───────────────────────────────────────┘
```

Every block is one hand-written SPICE file in `cells/`, sized from the gm/ID tables in `sizing/`.

| pin | function | range |
|---|---|---|
| VDD | supply of every block | 4.5 to 5.5 V |
| VDDL | logic supply of the level shifter's input stage | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| EN | high in the gap, low during the pulse; low or VDDL missing means sleep | 0 or VDDL |
| E | working electrode | 0 to VDD |

## Results

The figures below come from the sign-off run of 2026-12-20 (`signoff run
signoff/padbalancer.toml`, verdict SIGNOFF OPEN) on the schematic of every block, with junction
areas and estimated wire loads. Corners are tt (5.0 V, 27 C), ss_cold (4.5 V, 0 C, high R and C)
and ff_hot (5.5 V, 70 C, low R and C). The worst value over the rows' corners is given. Nothing is
extracted yet, because the core is not drawn.

| row | limit | worst | where | source |
|---|---|---|---|---|
| residue at the end of the gap, from ±200 mV (tt) | within ±100 mV | 68.8 mV | tt, +200 mV | schematic |
| settling inside ±100 mV from ±200 mV | at most 8 ms (6 ms stretch) | 5.25 ms | ss_cold, +200 mV | schematic |
| upper window edge | 25 to 65 mV | 45.3 to 49.2 mV | all | schematic |
| lower window edge | 25 to 65 mV | 41.7 to 43.4 mV | all | schematic |
| upper edge, 40 mismatch samples a corner | 25 to 65 mV | 40.6 to 53.4 mV | all | schematic |
| lower edge, 40 mismatch samples a corner | 25 to 65 mV | 37.5 to 47.8 mV | all | schematic |
| electrode current at zero residue | within ±2 nA | 0.04 nA | ff_hot | schematic |
| the same, 40 mismatch samples | within ±2 nA | -0.66 to 0.84 nA | ff_hot | schematic |
| active supply current | at most 8 uA | 5.63 uA | tt | schematic |
| sleep supply current at 70 C | at most 100 nA | 2.15 nA | ff_hot | schematic |
| wake-up (VO within 10 mV) | at most 50 us | 34.6 us | ss_cold | schematic |
| charge per enable edge, rising and falling | within ±1 nC (±0.2 nC stretch) | 0.004 nC | ss_cold | schematic |
| reference buffer phase margin | at least 45 deg | 62.3 deg | ff_hot | schematic |
| amplifier phase margin, drivers off | at least 45 deg | 83.0 deg | ff_hot | schematic |
| loop phase margin, driver at 10 and 80 uA either way | at least 45 deg | 66.6 deg | ff_hot | schematic |
| bias start-up | at most 20 us | 2.45 us | ss_cold | schematic |
| supply after VDDL collapses while awake, 70 C | at most 100 nA | 1.83 nA | ff_hot | schematic |
| supply after VDD ramps without VDDL, 70 C | at most 100 nA | 1.85 nA | ff_hot | schematic |
| model against transistors, long run | ±5 mV, 100 mV | not built | | |

The last three current rows and the mismatch row of the electrode current are the project's own
rows. Open items, with their reasons, are listed in `signoff/pending`.

`make cycle` runs the whole circuit through one stimulation cycle from +200 mV at tt and plots the
residue, E and VO into `doc/cycle_tt.png` (schematic).

![one cycle at tt](doc/cycle_tt.png)

## Using it

Two commands do all the set-up on a fresh machine:

```
make cycle     # the main job: one stimulation cycle at tt, its figures and its plot
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages in `requirements.txt` (numpy, matplotlib, pytest) with pip.
They need these tools, which no package registry serves:

- ngspice 45 on PATH,
- the sky130A PDK under `$PDK_ROOT`,
- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.

`make cycle` stops with a message when PDK_ROOT, the PDK or ngspice is missing, and writes the plot
only after a complete run. `make tables` rebuilds the gm/ID tables (about 30 s).

While designing, one bench at one corner runs with
`signoff sim signoff/padbalancer.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, `padbalancer.spice` on top |
| `benches/` | ngspice testbenches, `measure.py` (their figures), `cycle.py` |
| `sizing/` | gm/ID sweeps, the Python that builds the tables, the tables and plots |
| `signoff/` | the sign-off configuration, the locked limits copy, `pending` |
| `tests/` | pytest, with the inputs it uses in `tests/cases/` |
| `doc/` | the design review table and design notes |
