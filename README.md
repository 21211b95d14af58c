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
 EN ──[pb_ls]── EN5, EN5B ──┬──────────────┬────────────────┐
                            │              │                │
                       [pb_bias]──IB──►[pb_vref]──VREF──┐   [pb_rel] release timer ──ENG, PASS, PARK──┐
                            │          divider+buffer   │                                           │
                            └──IB──────────────────────►│   ┌──────────── pb_core (drawn) ────────┐  │
                                                         └──►│ OTA, R1, T-network, C1, CF, clamp    │◄─┘
                                                             │ MN and MP with pass and park switches├──► E
                                                             └───────── VO joined to VOF ───────────┘
```

Every block is one hand-written SPICE file in `cells/`, sized from the gm/ID tables in `sizing/`.
The amplifier and the class-B stage (`pb_core`) are drawn by `layout/pb_core.py`, and every
sign-off bench simulates that core as extracted from its layout.

| pin | function | range |
|---|---|---|
| VDD | supply of every block | 4.5 to 5.5 V |
| VDDL | logic supply of the level shifter's input stage | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| EN | high in the gap, low during the pulse; low or VDDL missing means sleep | 0 or VDDL |
| E | working electrode | 0 to VDD |

| block | what it does |
|---|---|
| `pb_ls` | level shifter from VDDL to VDD, asleep by default |
| `pb_bias` | beta-multiplier bias with start-up, three 250 nA outputs |
| `pb_vref` | switched 10 MOhm divider and a unity-gain `pb_ota` buffer for VREF |
| `pb_rel` | release timer: ENG opens the clamp, then PASS releases the drivers about 26 us after EN at tt, break before make |
| `pb_core` | amplifier of gain 31 with its T-network and wake clamp, class-B drivers on E, drawn |

## Results

The figures below come from the sign-off run of 2026-12-20 (`make signoff`, that is
`signoff run signoff/padbalancer.toml`, verdict SIGNOFF OPEN, and `signoff run
signoff/pb_core.toml`, verdict SIGNOFF PASS), and the table is written from their `report.json` by
`doc/results_table.py`. Corners are tt (5.0 V, 27 C), ss_cold (4.5 V, 0 C, high R and C) and
ff_hot (5.5 V, 70 C, low R and C). Each result is the worst value over the row's corners and
samples, with the range. Every transistor bench simulates the core as extracted from its layout
(capacitance only) and the other blocks from their schematics with junction areas and estimated
wire loads. `vddl_loss`, `vdd_ramp`, `vdd_on`, `window_hi_mc_5v5`, `window_lo_mc_4v5`,
`wake_mc`, `leak_mc` and `core_pm` are the project's own rows, and the three stretch rows come
after them.

| row | limit | result over the corners | verdict | source |
|---|---|---|---|---|
| residue_tt | -100 to 100 mV | 68.8078 mV (at least -100, at most 100) at tt vdl0=0.2; 2 values from -64.023 to 68.808 | pass | extracted pb_core |
| settle | at most 8 ms | 5.25552 ms (at most 8) at ss_cold vdl0=0.2; 6 values from 4.7904 to 5.2555 | pass | extracted pb_core |
| window_hi | 25 to 65 mV | 49.1887 mV (at least 25, at most 65) at ss_cold; 3 values from 45.266 to 49.189 | pass | extracted pb_core |
| window_lo | 25 to 65 mV | 41.7046 mV (at least 25, at most 65) at ff_hot; 3 values from 41.705 to 43.413 | pass | extracted pb_core |
| window_hi_mc | 25 to 65 mV | 53.2686 mV (at least 25, at most 65) at ss_cold sample 32; 120 values from 42.516 to 53.269 | pass | extracted pb_core |
| window_lo_mc | 25 to 65 mV | 36.902 mV (at least 25, at most 65) at ff_hot sample 32; 120 values from 36.902 to 45.968 | pass | extracted pb_core |
| leak | -2 to 2 nA | 0.0391778 nA (at least -2, at most 2) at ff_hot | pass | extracted pb_core |
| idd_active | at most 8 uA | 4.47809 uA (at most 8) at tt | pass | extracted pb_core |
| idd_sleep | at most 100 nA | 2.24375 nA (at most 100) at ff_hot temp=70; 3 values from 0.66324 to 2.2437 | pass | extracted pb_core |
| wake | at most 50 us | 34.5902 us (at most 50) at ss_cold; 3 values from 16.686 to 34.59 | pass | extracted pb_core |
| charge_on | -1 to 1 nC | 0.000919641 nC (at least -1, at most 1) at ff_hot; 3 values from 0.00071976 to 0.00091964 | pass | extracted pb_core |
| charge_off | -1 to 1 nC | 0.000954678 nC (at least -1, at most 1) at ss_cold; 3 values from 0.00071837 to 0.00095468 | pass | extracted pb_core |
| buf_pm | at least 45 deg | 62.0129 deg (at least 45) at ff_hot; 3 values from 62.013 to 63.389 | pass | extracted pb_core |
| amp_pm | at least 45 deg | 79.4567 deg (at least 45) at ff_hot; 3 values from 79.457 to 86.106 | pass | extracted pb_core |
| loop_pm | at least 45 deg | 64.2239 deg (at least 45) at ff_hot; 3 values from 64.224 to 65.293 | pass | extracted pb_core |
| startup | at most 20 us | 2.42159 us (at most 20) at ss_cold; 3 values from 1.8211 to 2.4216 | pass | extracted pb_core |
| model_err | -5 to 5 mV | there is no [[bench]] named model yet | open (pending) | model |
| longrun | at most 100 mV | there is no [[bench]] named model yet | open (pending) | model |
| vddl_loss | at most 100 nA | 2.05744 nA (at most 100) at ff_hot temp=70; 3 values from 0.71761 to 2.0574 | pass | extracted pb_core |
| vdd_ramp | at most 100 nA | 2.00965 nA (at most 100) at ff_hot temp=70; 3 values from 0.67772 to 2.0097 | pass | extracted pb_core |
| vdd_on | -1 to 1 nC | -0.000976891 nC (at least -1, at most 1) at ss_cold; 3 values from -0.00097689 to -0.00090174 | pass | extracted pb_core |
| window_hi_mc_5v5 | 25 to 65 mV | 56.4892 mV (at least 25, at most 65) at ss_cold vdd=5.5 sample 32; 40 values from 49.194 to 56.489 | pass | extracted pb_core |
| window_lo_mc_4v5 | 25 to 65 mV | 34.3439 mV (at least 25, at most 65) at ff_hot vdd=4.5 sample 32; 40 values from 34.344 to 41.2 | pass | extracted pb_core |
| wake_mc | at most 50 us | 78.2892 us (at most 50) at ss_cold sample 10; 10 values from 30.604 to 78.289, 8 outside | open (pending) | extracted pb_core |
| leak_mc | -2 to 2 nA | 0.911314 nA (at least -2, at most 2) at ff_hot sample 32; 40 values from -0.4365 to 0.91131 | pass | extracted pb_core |
| settle_6ms | at most 6 ms | 5.25552 ms (at most 6) at ss_cold vdl0=0.2; 6 values from 4.7904 to 5.2555 | pass (stretch) | extracted pb_core |
| charge_on_0p2 | -0.2 to 0.2 nC | 0.000919641 nC (at least -0.2, at most 0.2) at ff_hot; 3 values from 0.00071976 to 0.00091964 | pass (stretch) | extracted pb_core |
| charge_off_0p2 | -0.2 to 0.2 nC | 0.000954678 nC (at least -0.2, at most 0.2) at ss_cold; 3 values from 0.00071837 to 0.00095468 | pass (stretch) | extracted pb_core |
| core_pm | at least 45 deg | 64.3637 deg (at least 45) at ff_hot; 3 values from 64.364 to 68.95 | pass | extracted pb_core |

In padbalancer: extracted pb_core; schematic pb_ls, pb_bias, pb_rel, pb_ota.

Open items, with their reasons, are listed in `signoff/pending`: the model rows, which come
next, the wake-up over mismatch (8 of 10 samples at ss_cold are slower than 50 us, see the
pb_core design notes). The window's edges keep only 8.5 mV to their limits where the crossings
meet mismatch, short of the 10 mV the design aims at (same notes).

## Layout

The core is drawn flat by one gdstk script (`make layout` writes `build/gds/pb_core.gds`). Its
area is 45,247 um2 (the LVS area figure of `signoff run signoff/pb_core.toml`), 294 by 154 um.
The feedback network is one array of 204 identical res_high_po segments of 100 um in blocks that
share one centroid, with dummies at both ends and between Ra and the other arms, and C1 and CF
as 33 units of one MIM square beside it. The OTA's input pair is a common centroid of four
fingers a side (ABBA over BAAB) with dummies, and MN and MP are one array each, symmetric about
the E strips. `signoff run signoff/pb_core.toml` checks DRC in both decks, LVS and the core's
own loop.

![pb_core layout](doc/pb_core_layout.png)

`make cycle` runs the whole circuit through one stimulation cycle from +200 mV at tt and plots the
residue, E and VO into `doc/cycle_tt.png`. It simulates the schematic of every block, the core
included.

![one cycle at tt](doc/cycle_tt.png)

## Using it

Two commands do all the set-up on a fresh machine:

```
make cycle     # the main job: one stimulation cycle at tt, its figures and its plot
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages in `requirements.txt` (numpy, matplotlib, pytest, gdstk) with
pip, and `make test` draws the core before it signs off.
They need these tools, which no package registry serves:

- ngspice 45 on PATH,
- OpenVAF on PATH (`openvaf`), which compiles the Verilog-A model,
- the sky130A PDK under `$PDK_ROOT`,
- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.

`make cycle` stops with a message when PDK_ROOT, the PDK or ngspice is missing, and writes the plot
only after a complete run. `make tables` rebuilds the gm/ID tables (about 30 s), `make
crossings` runs each block's shortest bench at the four crossings of the ranges and writes
`doc/crossings.rst` (a few minutes), and `make layout-plot` redraws the layout picture.

The runs too long for CI are make targets that write their records into `doc/records/`, with the
command and the date, failures included: `make mc` runs the window bench on 300 fixed-seed
mismatch samples at each corner (about two hours on 8 cores), and `make longrun` fits the model
at each corner and runs it for 100,000 cycles and for a monophasic train (about half an hour).
`make datasheet` writes `doc/datasheet.rst` and its plots from the last `make signoff`, and
`make model` compiles `model/padbalancer.va` into `build/model/padbalancer.osdi` for use in
other benches (`pre_osdi` in ngspice, then an `N` instance of model `padbalancer`).

While designing, one bench at one corner runs with
`signoff sim signoff/padbalancer.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, `padbalancer.spice` on top |
| `layout/` | `pb_core.py`, the core's layout script, and `plot.py` for its picture |
| `benches/` | ngspice testbenches, `measure.py` (their figures), the model's bench `model_bench.py`, `cycle.py` |
| `sizing/` | gm/ID sweeps, the Python that builds the tables, the tables and plots |
| `signoff/` | the two sign-off configurations, the locked limits copy, `pending` |
| `tests/` | pytest, with the inputs it uses in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A model and its fit |
| `records/` | the scripts of the records too long for CI |
| `doc/` | the datasheet and its generator, the design review table, the design notes, the crossings report, the records and `results_table.py` |
