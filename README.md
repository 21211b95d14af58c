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

The IPCC removes each pulse's consequence. In twin-track mode (OCEN high) a PI-controlled offset
compensation track removes its cause as well, after chapters 5 and 7 of the same dissertation. It
samples the residue for the first 300 us of each gap, integrates it, and returns a current IOC that
the stimulator adds to its cathodic DAC's bias, until the pulses balance and the residue settles
near zero, where the IPCC idles. The proportional part of the correction is held on a capacitor
through the rest of the gap and, with the output stage's gates, through the pulse. With the
cathodic phase 20 % off in either direction the track brings the end-of-gap residue within 2.5 mV
of zero in about 20 cycles on transistors at tt, with IOC at -18.4 and +27.6 nA, the currents that
balance the pulses. The behavioural model, fitted from the transistors, follows that record within
1.9 mV at every cycle (`make twin` on commit 2645ac8, `doc/records/twin.rst`).

```
 VDDL ─┐
 EN ───[pb_ls]──────── EN5 ──┬───────────────┬──────────────────┐
 OCEN ─[pb_ls_static]─ OC5   │               │                  │
 SMP ──[pb_ls]──────── SMP5  │               │                  │
 RST ──[pb_ls]──────── RST5  │               │                  │
                        [pb_bias]──IB──►[pb_vref]──VREF, MID──►[pb_rel] release timer ──ENG, PASS, PARK──┐
                             │          divider+buffer │                                                │
                             ├──IB─────────────────────┼───►┌──────────── pb_core (drawn) ────────┐     │
                             │                         └───►│ OTA, R1, T-network, C1, CF, clamp    │◄────┘
                             │                              │ MN and MP with pass and park switches├──► E
                             │                              └───────── VO joined to VOF ───────────┘
                             │      ┌─ twin track, powered with OCEN ─────────────────────────────┐
                             └─IB──►│ [pb_smp] window SMP5·PASS, T-switch E→Gm                    │
                                    │ [pb_pi]  Gm into C_int (VINT) and the held C_p (VP), drawn   ├──► IOC
                                    │ [pb_ioc] IOC = G2·(VP − VREF), gates held through the pulse  │
                                    └─────────────────────────────────────────────────────────────┘
```

Every block is one hand-written SPICE file in `cells/`, sized from the gm/ID tables in `sizing/`.
The amplifier and the class-B stage (`pb_core`) and the track's integrator (`pb_pi`) are drawn,
by `layout/pb_core.py` and `layout/pb_pi.py`, and every sign-off bench simulates both as extracted
from their layouts.

| pin | function | range |
|---|---|---|
| VDD | supply of every block | 4.5 to 5.5 V |
| VDDL | logic supply of the level shifters' input stages | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| EN | high in the gap, low during the pulse; low or VDDL missing means sleep | 0 or VDDL |
| E | working electrode | 0 to VDD |
| OCEN | twin-track mode, static; low leaves the track unpowered and IOC at zero | 0 or VDDL |
| SMP | sample request, high for the first 300 us of each gap, and low while EN is low | 0 or VDDL |
| RST | while high, the integrator returns to zero correction; high only while EN is high | 0 or VDDL |
| IOC | correction into the stimulator's cathodic DAC bias, positive out of the pin | ±40 nA and more, pin at 0.3 to 1.5 V |

SMP and RST must be low whenever EN is low. Held high while the macro sleeps, RST makes the sleep
supply current fail its limit, and SMP uses the same level shifter.

The top keeps the five IPCC pins first, then OCEN, SMP, RST and IOC. With OCEN low every row of
the specification is judged as before, and the track's inputs must stay low. The bench's
stimulator scales its cathodic amplitude by 1 + IOC/110 nA, so 40 nA corrects 36 %.

| block | what it does |
|---|---|
| `pb_ls` | level shifter from VDDL to VDD for EN, SMP and RST, low by default |
| `pb_ls_static` | the same for OCEN, whose default costs nanoamperes because OCEN stays high asleep |
| `pb_bias` | beta-multiplier bias with start-up, 250 nA outputs for the reference and the release timer, 500 nA for the amplifier, 50 nA for each of the track's blocks while OCEN is high |
| `pb_vref` | switched 10 MOhm divider and a unity-gain `pb_ota` buffer for VREF |
| `pb_rel` | release timer: counts once VREF sits on the divider's MID, then ENG opens the clamp and PASS releases the drivers about 25 us after EN at tt, break before make |
| `pb_core` | amplifier of gain 31 with its T-network and wake clamp, class-B drivers on E, drawn |
| `pb_smp` | the track's window (SMP and PASS and OCEN) and the sample switch from E |
| `pb_pi` | the track's transconductor, steered into the integrating capacitor and the held proportional capacitor inside the window only, drawn |
| `pb_ioc` | degenerated output transconductor, 40 nS, whose output gates are held on capacitors while the macro sleeps |

The track's loop per cycle is r(k+1) = r(k) + m − Ki·(r(1) + … + r(k)) − Kp·r(k), with Ki = 0.05 and
Kp = 0.3 on 2.2 uF (design value of the row `oc_gain`: 1.06 nA of IOC per mV of residue per cycle).
Its derivation from the sizes and the poles at 1.1, 2.2 and 4.4 uF are in `doc/notes/pb_pi.rst`.

## Results

The figures below come from the sign-off run of 2026-12-21 10:54 UTC on commit 0698eed, made by
`.ci/run` in a clean clone with an empty HOME (28 min 9 s in all, on 8 cores with nothing else
running). `signoff run signoff/padbalancer.toml` ended SIGNOFF OPEN in 1648 s, and
`signoff run signoff/pb_core.toml` and `signoff run signoff/pb_pi.toml` ended SIGNOFF PASS in 10 s
and 12 s, 27 min 50 s of sign-off in all. A second such run on commit 087a330, after two shared
functions replaced repeated code with shapes and fitted figures unchanged, gave the same table in
1501, 12 and 13 s (25 min 44 s in all). The table is written from their `report.json` by
`doc/results_table.py`, and the datasheet, `doc/datasheet.rst`, comes from the same run. Corners are
tt (5.0 V, 27 C), ss_cold (4.5 V, 0 C, high R and C) and ff_hot (5.5 V, 70 C, low R and C). Each
result is the worst value over the row's corners and samples, with the range. Every transistor
bench simulates the core and the track's integrator as extracted from their layouts (capacitance
only) and the other blocks from their schematics with junction areas and estimated wire loads.
`model_err`, `longrun` and the twin rows `twin_end`, `twin_ipcc_q` and `twin_err` are judged on
the Verilog-A model, fitted at each corner from the transistors by the `model` bench, and
`model_err` and `twin_err` compare it with the transistors. The rows after `longrun` are the project's own,
the track's among them, and the three stretch rows come after them. Every existing row is judged
with OCEN low, and the rows ending in `_twin` are the same figures with OCEN high and SMP pulsing.

| row | limit | result over the corners | verdict | source |
|---|---|---|---|---|
| residue_tt | -100 to 100 mV | 68.7374 mV (at least -100, at most 100) at tt vdl0=0.2; 2 values from -63.991 to 68.737 | pass | extracted pb_core, pb_pi |
| settle | at most 8 ms | 5.2381 ms (at most 8) at ss_cold vdl0=0.2; 6 values from 4.7831 to 5.2381 | pass | extracted pb_core, pb_pi |
| window_hi | 25 to 65 mV | 49.1439 mV (at least 25, at most 65) at ss_cold; 3 values from 45.224 to 49.144 | pass | extracted pb_core, pb_pi |
| window_lo | 25 to 65 mV | 41.708 mV (at least 25, at most 65) at ff_hot; 3 values from 41.708 to 43.411 | pass | extracted pb_core, pb_pi |
| window_hi_mc | 25 to 65 mV | 53.5303 mV (at least 25, at most 65) at ss_cold sample 18; 120 values from 40.601 to 53.53 | pass | extracted pb_core, pb_pi |
| window_lo_mc | 25 to 65 mV | 37.3515 mV (at least 25, at most 65) at ff_hot sample 18; 120 values from 37.352 to 48.141 | pass | extracted pb_core, pb_pi |
| leak | -2 to 2 nA | 0.0360518 nA (at least -2, at most 2) at ff_hot | pass | extracted pb_core, pb_pi |
| idd_active | at most 8 uA | 6.2052 uA (at most 8) at tt | pass | extracted pb_core, pb_pi |
| idd_sleep | at most 100 nA | 5.18261 nA (at most 100) at ff_hot temp=70; 3 values from 1.2932 to 5.1826 | pass | extracted pb_core, pb_pi |
| wake | at most 50 us | 32.4589 us (at most 50) at ss_cold; 3 values from 22.62 to 32.459 | pass | extracted pb_core, pb_pi |
| charge_on | -1 to 1 nC | 0.00152425 nC (at least -1, at most 1) at tt; 3 values from 0.0014223 to 0.0015242 | pass | extracted pb_core, pb_pi |
| charge_off | -1 to 1 nC | 0.000924684 nC (at least -1, at most 1) at ss_cold; 3 values from 0.00062668 to 0.00092468 | pass | extracted pb_core, pb_pi |
| buf_pm | at least 45 deg | 56.3567 deg (at least 45) at ff_hot; 3 values from 56.357 to 58.953 | pass | extracted pb_core, pb_pi |
| amp_pm | at least 45 deg | 75.9419 deg (at least 45) at ff_hot; 3 values from 75.942 to 77.826 | pass | extracted pb_core, pb_pi |
| loop_pm | at least 45 deg | 70.9755 deg (at least 45) at ff_hot; 3 values from 70.975 to 72.295 | pass | extracted pb_core, pb_pi |
| startup | at most 20 us | 3.14649 us (at most 20) at ss_cold; 3 values from 2.4368 to 3.1465 | pass | extracted pb_core, pb_pi |
| model_err | -5 to 5 mV | 0.116879 mV (at least -5, at most 5) at ff_hot; 3 values from 0.014236 to 0.11688 | pass | model against extracted pb_core, pb_pi |
| longrun | at most 100 mV | 69.4801 mV (at most 100) at ss_cold; 3 values from 66.625 to 69.48 | pass | model |
| vddl_loss | at most 100 nA | 4.04815 nA (at most 100) at ff_hot temp=70; 3 values from 1.252 to 4.0481 | pass | extracted pb_core, pb_pi |
| vdd_ramp | at most 100 nA | 4.14316 nA (at most 100) at ff_hot temp=70; 3 values from 1.3326 to 4.1432 | pass | extracted pb_core, pb_pi |
| vdd_on | -1 to 1 nC | 0.764788 nC (at least -1, at most 1) at ff_hot ramp=0.001; 9 values from -0.39258 to 0.76479 | pass | extracted pb_core, pb_pi |
| vdd_on_ff_4v5 | -1 to 1 nC | 1.00502 nC (at least -1, at most 1) at ff_hot ramp=0.001 vdd=4.5 | open (pending) | extracted pb_core, pb_pi |
| vdd_dip | -1 to 1 nC | 0.0809894 nC (at least -1, at most 1) at tt dip=1; 3 values from 0.044656 to 0.080989 | pass | extracted pb_core, pb_pi |
| release_bbm | at least 100 ns | 305.114 ns (at least 100) at ff_hot; 3 values from 305.11 to 501.76 | pass | extracted pb_core, pb_pi |
| wake_mc_ff_4v5 | at most 50 us | 23.5893 us (at most 50) at ff_hot vdd=4.5 sample 3; 10 values from 16.201 to 23.589 | pass | extracted pb_core, pb_pi |
| charge_on_mc_ff_4v5 | -1 to 1 nC | 0.00118893 nC (at least -1, at most 1) at ff_hot vdd=4.5 sample 1; 10 values from 0.00082613 to 0.0011889 | pass | extracted pb_core, pb_pi |
| settle_en_toggle | at most 8 ms | 5.47 ms (at most 8) at ss_cold vdl0=0.2; 6 values from 4.9996 to 5.47 | pass | extracted pb_core, pb_pi |
| window_hi_mc_5v5 | 25 to 65 mV | 56.355 mV (at least 25, at most 65) at ss_cold vdd=5.5 sample 18; 40 values from 47.31 to 56.355 | pass | extracted pb_core, pb_pi |
| window_lo_mc_4v5 | 25 to 65 mV | 34.3423 mV (at least 25, at most 65) at ff_hot vdd=4.5 sample 18; 40 values from 34.342 to 43.382 | pass | extracted pb_core, pb_pi |
| wake_mc | at most 50 us | 40.4558 us (at most 50) at ss_cold sample 1; 10 values from 31.623 to 40.456 | pass | extracted pb_core, pb_pi |
| leak_mc | -2 to 2 nA | -0.852073 nA (at least -2, at most 2) at ff_hot sample 5; 40 values from -0.85207 to 0.82238 | pass | extracted pb_core, pb_pi |
| oc_gain | 0.742 to 1.378 nA/mV | 1.50199 nA/mV (at least 0.742, at most 1.378) at ff_hot; 3 values from 0.66301 to 1.502, 2 outside | open (pending) | extracted pb_core, pb_pi |
| oc_gain_typical | 0.742 to 1.378 nA/mV | 0.957241 nA/mV (at least 0.742, at most 1.378) at tt | pass | extracted pb_core, pb_pi |
| oc_null | -10 to 10 mV | -6.88547 mV (at least -10, at most 10) at ff_hot sample 12; 120 values from -6.8855 to 4.6956 | pass | extracted pb_core, pb_pi |
| ioc_fs | at least 40 nA | 46.4567 nA (at least 40) at ss_cold fs=1 vioc=1.5; 12 values from 46.457 to 85.793 | pass | extracted pb_core, pb_pi |
| ioc_hold | -1 to 1 nA | 0.172261 nA (at least -1, at most 1) at ff_hot; 3 values from 0.053801 to 0.17226 | pass | extracted pb_core, pb_pi |
| q_smp | -0.2 to 0.2 nC | 1.24095e-06 nC (at least -0.2, at most 0.2) at ff_hot; 3 values from 9.4393e-07 to 1.2409e-06 | pass | extracted pb_core, pb_pi |
| q_smp_fall | -0.2 to 0.2 nC | 8.01548e-07 nC (at least -0.2, at most 0.2) at ff_hot; 3 values from 4.2264e-07 to 8.0155e-07 | pass | extracted pb_core, pb_pi |
| idd_active_twin | at most 8 uA | 6.66761 uA (at most 8) at tt ocen=1 | pass | extracted pb_core, pb_pi |
| idd_sleep_twin | at most 100 nA | 10.5484 nA (at most 100) at ff_hot ocen=1 temp=70; 3 values from 3.016 to 10.548 | pass | extracted pb_core, pb_pi |
| leak_twin | -2 to 2 nA | 0.0359743 nA (at least -2, at most 2) at ff_hot ocen=1; 3 values from 0.030547 to 0.035974 | pass | extracted pb_core, pb_pi |
| settle_twin | at most 8 ms | 5.23816 ms (at most 8) at ss_cold ocen=1 vdl0=0.2; 6 values from 4.7832 to 5.2382 | pass | extracted pb_core, pb_pi |
| twin_end | -20 to 20 mV | -2.54835 mV (at least -20, at most 20) at ff_hot cath=1.2; 6 values from -2.5484 to -0.14821 | pass | model |
| twin_ipcc_q | at most 1.6 nC | 0.000353158 nC (at most 1.6) at ff_hot cath=1.2; 6 values from 0.00029911 to 0.00035316 | pass | model |
| twin_err | -5 to 5 mV | -1.44783 mV (at least -5, at most 5) at ff_hot cath=1.2; 6 values from -1.4478 to -0.18185 | pass | model against extracted pb_core, pb_pi |
| settle_6ms | at most 6 ms | 5.2381 ms (at most 6) at ss_cold vdl0=0.2; 6 values from 4.7831 to 5.2381 | pass (stretch) | extracted pb_core, pb_pi |
| charge_on_0p2 | -0.2 to 0.2 nC | 0.00152425 nC (at least -0.2, at most 0.2) at tt; 3 values from 0.0014223 to 0.0015242 | pass (stretch) | extracted pb_core, pb_pi |
| charge_off_0p2 | -0.2 to 0.2 nC | 0.000924684 nC (at least -0.2, at most 0.2) at ss_cold; 3 values from 0.00062668 to 0.00092468 | pass (stretch) | extracted pb_core, pb_pi |
| core_pm | at least 45 deg | 69.8548 deg (at least 45) at ff_hot; 3 values from 69.855 to 77.698 | pass | extracted pb_core |
| pi_window_gain | 20.5 to 38.1 V/V | 25.6228 V/V (at least 20.5, at most 38.1) at ss_cold; 3 values from 25.623 to 28.462 | pass | extracted pb_pi |

In padbalancer: extracted pb_core, pb_pi; schematic pb_ls, pb_ls_static, pb_bias, pb_ota, pb_rel and 2 more.

Two rows are open and stand in `signoff/pending`, each with the attempts made on it recorded in
the design notes:

- `oc_gain`, the track's gain per cycle, is 0.96 nA/mV at tt (row `oc_gain_typical`) but 0.66 at
  ss_cold and 1.50 at ff_hot, against 0.742 to 1.378. Every bias current comes from the beta
  multiplier and goes as 1/R, both transconductances follow it, and the gain goes as
  1/(R^2 C), which the kit's R and C corners spread by about 2.3 against the 1.86 that +-30 %
  allows. Four designs of the input pair are recorded in the pb_pi design notes. Drawing pb_pi
  lowered the gain by about 5 % at every corner, because the extraction adds the metal over C_p's
  top plate to C_p (pb_pi design notes, section Layout).
- `vdd_on_ff_4v5`, a 1 ms supply ramp at ff, 70 C and 4.5 V, puts 1.00 nC into the electrode
  against 1 nC, because the core's amplifier starts with VO at VDD and leaves that state only
  near 2.65 V. Four attempts to hold the release for it are recorded in the pb_rel design notes.

On the model, from reset with the cathodic phase 20 % strong or weak, every gap from 81 to 100
ends within 2.6 mV of zero residue at every corner, and the IPCC puts under 0.001 nC into the
electrode in gap 100. Three cycles on transistors, started from the model's state at the end of
gap 95, end within 1.5 mV of the model's.
The window's edges keep 8.5 mV to their limits where the crossings meet mismatch, short of
the 10 mV the design aims at, which no row holds (pb_core design notes). The crossings report,
`doc/crossings.rst`, is from the final core before pb_pi was drawn and shows `oc_gain` out of its
limits at three of the four crossings as well.

The records too long for CI are in `doc/records/`: the window over 300 mismatch samples at each
corner (`window_mc.rst`), the model's 100,000-cycle and monophasic runs (`longrun.rst`), the twin
track over 60 cycles on transistors with the model beside them (`twin.rst`), and the model's twin
track over 1000 cycles of random steps of the cathodic phase between 0.7 and 1.3 on 1.1, 2.2 and
4.4 uF at each corner (`twinrun.rst`). At ss_cold the track runs out of range on the step to 0.717,
which needs 43 nA against a full scale of about 48 nA, and the integrator then winds up, so the
residue after the next step still sits near -45 mV, held by the IPCC, 30 cycles later.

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

The track's integrator, `pb_pi`, is drawn the same way by `layout/pb_pi.py` (13,263 um2, 102 by
130 um, the LVS area figure of `signoff run signoff/pb_pi.toml` in the run above). Gm's input pair is a common centroid of two units
a side (DABD over DBAD) with dummies, the mirror stacks share their gates with their diodes, and
C_int (four units) and C_p sit below the transistors as MIM squares. Both scripts take their
devices from `layout/devices.py`. `signoff run signoff/pb_pi.toml` checks DRC in both decks, LVS
and the window's gain of pb_pi alone at the three corners (row `pi_window_gain`).

![pb_pi layout](doc/pb_pi_layout.png)

`make cycle` runs the whole circuit through one stimulation cycle from +200 mV at tt, with OCEN
low, and plots the residue, E and VO into `doc/cycle_tt.png`. It draws the blocks first and runs
the gap bench with `signoff sim signoff/padbalancer.toml gap`, so every drawn block is simulated as
extracted from its layout, as in the sign-off, and the other blocks as schematics. The plot's title
names the extracted blocks, and its footer gives the command, the date and the commit checked out.
`make cycle TWIN=5` then runs five cycles of the twin track from reset at tt, with OCEN high and
the cathodic phase 20 % strong, on the same netlists, and prints the residue and IOC at the end of
each gap. That stretch needs a configuration holding the twin bench, `benches/cycle.toml`, whose
blocks, layouts and simulator options must equal those of the sign-off configuration.

![one cycle at tt](doc/cycle_tt.png)

## Using it

Two commands do all the set-up on a fresh machine:

```
make cycle     # the main job: one stimulation cycle at tt, its figures and its plot
make test      # unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages in `requirements.txt` (numpy, matplotlib, pytest, gdstk) with
pip and draw the layouts before they simulate.
They need these tools, which no package registry serves:

- ngspice 45 on PATH,
- OpenVAF on PATH (`openvaf`), which compiles the Verilog-A model,
- the sky130A PDK under `$PDK_ROOT`,
- `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.

`make cycle` stops with a message when PDK_ROOT, the PDK, ngspice or signoff is missing, and writes
the plot only after a complete run in which every drawn block was extracted. The gap takes about a
minute, and three twin cycles about as long. `make tables` rebuilds the gm/ID tables (about 30 s),
`make crossings` runs each block's shortest bench at the four crossings of the ranges and writes
`doc/crossings.rst` (a few minutes), and `make layout-plot` redraws the layout picture.

The runs too long for CI are make targets that write their records into `doc/records/`, with the
command and the date, failures included: `make mc` runs the window bench on 300 fixed-seed
mismatch samples at each corner (about 70 minutes on 4 cores), `make longrun` fits the model
at each corner and runs it for 100,000 cycles and for a monophasic train (about half an hour),
`make twin` runs the whole macro on transistors at tt in twin-track mode for 60 cycles from
reset with the cathodic phase 20 % strong and 20 % weak, two runs side by side, and the model
fitted at tt on the same bench (about 12 minutes), and `make twinrun` fits the model at each corner
and runs its twin track for 1000 cycles of random cathodic steps on three electrodes (about 10
minutes). The model's fit starts six ngspice runs at once.
`make datasheet` writes `doc/datasheet.rst` and its plots from the last `make signoff`, and
`make model` compiles `model/padbalancer.va` into `build/model/padbalancer.osdi` for use in
other benches (`pre_osdi` in ngspice, then an `N` instance of model `padbalancer`).

While designing, one bench at one corner runs with
`signoff sim signoff/padbalancer.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, `padbalancer.spice` on top (the track in `pb_smp`, `pb_pi`, `pb_ioc`) |
| `layout/` | `pb_core.py` and `pb_pi.py`, the drawn blocks' scripts, `devices.py`, the device primitives both use, and `plot.py` for their pictures |
| `benches/` | ngspice testbenches, `measure.py` (their figures), the model's bench `model_bench.py`, `cycle.py` and its `cycle.toml` |
| `sizing/` | gm/ID sweeps, the Python that builds the tables, the tables and plots |
| `signoff/` | the three sign-off configurations (the macro, pb_core and pb_pi), the locked limits copy, `pending` |
| `tests/` | pytest, with the inputs it uses in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A model and its fit |
| `records/` | the scripts of the records too long for CI |
| `doc/` | the datasheet and its generator, the design review table, the design notes, the crossings report, the records and `results_table.py` |
