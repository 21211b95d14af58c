pb_core design notes
====================

Driver loop unstable with a plain resistor network
--------------------------------------------------

The first cut had R1 (5 MOhm) and the T-network alone around the OTA. With both drivers off
the loop was fine (88 degrees at 35 kHz), but as soon as a driver conducted, the source
follower closed a second path from VO through E and R1 back to the summing node, with a
feedback factor near 0.3 instead of 1/32. That moved the crossover to 200-500 kHz, right on
top of the summing node's own pole (about 3 MOhm against the input pair's 0.6 pF). The loop
margin came out between -10 and +6 degrees at tt with 10 uA and 80 uA in either direction, and
the gap transient rang between the two window edges.

We fixed it by compensating the network instead of slowing the OTA down. A 1 pF MIM capacitor
across R1 (C1) and a 35 fF one across the whole feedback (CF) keep R1*C1 equal to the T-network's
transresistance times CF, so the feedback ratio stays flat up to the crossover whatever the
summing node's capacitance. The margins became 55-65 degrees with a driver conducting and 88
degrees with both off (scratch run, tt, interim OTA, ideal bias and reference). The closed-loop
bandwidth with the drivers off is then set by CF against the T-network, about 33 kHz, which
still leaves the wake-up its budget.

Window edge at its slow limit
-----------------------------

A design run outside CI checked how much of the 8 ms the widest window leaves. With Rc drawn as
six units instead of four (gain about 21), the edges came to 61-67 mV at tt, 61-69 mV at ss_cold
and 59-64 mV at ff_hot, and the residue from +200 mV settled in 7.15, 7.39 and 6.80 ms
(`signoff sim` of the window and gap benches on a modified copy of the cells). The nominal design
keeps both edges near 45 mV, which settles in 5.25 ms at ss_cold.

C1 against CF after extraction
------------------------------

The schematic had C1 as 31 MIM units against one for CF, matching the gain of 31.1. The drawn
core adds 64 fF of wiring from the summing node to E beside C1 (about 2 fF of met4 fringe on each
unit and the straps) and 3.3 fF from the summing node to VOF beside CF (the clamp and its wire).
With 31 units C1/CF came to 30.0 in the extraction, so C1 now has 32 units and the ratio is 31.0
(``signoff extract signoff/pb_core.toml pb_core``, unit taken as 38.5 fF).
The units have since shrunk to 2.97 um for the wake-up (see "Settling after the clamp opens"
below), and C1 has 33 of them.

Window spread over the crossings and mismatch
---------------------------------------------

With Rc returned to VREF each edge carries (1 + Ra/Rc + A)/(1 + A) = 1.58 times the amplifier's
offset. The window bench now also prints VREF's own offset from VDD/2, which splits the spread of
an edge over 40 mismatch samples at tt as follows (``signoff sim signoff/padbalancer.toml window
--corner tt``, extracted core).

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma
   * - VREF - VDD/2 (buffer offset and divider)
     - 1.32 mV
   * - amplifier offset times 1.58
     - 1.68 mV
   * - one edge
     - 2.08 mV

The plan had budgeted 4 sigma of 8 mV, and this is 8.3 mV. The spread is the same for both edges
and moves them in opposite directions. On top of it the edges follow the drivers' thresholds
over process, supply and temperature: both are widest at ss, 0 C and 5.5 V (51.9 and 46.4 mV) and
narrowest at ff, 70 C and 4.5 V (42.4 and 38.7 mV), and the upper edge sits about 5 mV above the
lower one everywhere, because the pfet driver needs about 150 mV more than the nfet at 1 uA
(nominal samples from ``make crossings``, ``doc/crossings.rst``).

Each of the sign-off corners alone leaves more than 10 mV to the limits: over 40 samples the
edges stay between 36.9 and 53.3 mV. The crossings combined with mismatch do not. At ss, 0 C and
5.5 V the upper edge reaches 56.5 mV, and at ff, 70 C and 4.5 V the lower edge 34.3 mV (sign-off
run of 2026-12-20, rows ``window_hi_mc_5v5`` and ``window_lo_mc_4v5``, which now keep these two
cases in CI). We tried two changes on modified copies of the cells, each with 40 samples at
ss, 0 C and 5.5 V (``signoff sim`` of the window bench on the schematic, outside CI):

- Both OTAs' input pairs four times larger (W=16 L=12 a finger): the edge's sigma fell from 2.1
  to 1.6 mV, but the upper edge still reached 55.4 mV, 9.6 mV from the limit. Lowering Ra/Rc to
  10 would take the amplifier's part down by another 17 %, which by the same split leaves the
  edge at about 55.1 mV, so the two remedies together only just reach the 10 mV margin. Neither
  is in the design, because both mean redrawing the core for that.
- Centring the window with VREF 2.4 mV below VDD/2 (a 9 um segment on top of the divider): the
  edges then stayed between 37.2 and 52.7 mV at both crossings, 12 mV from either limit. It broke
  the wake-up, though. After the release VO has to move by the same 2.4 mV times the gain, which
  at ss_cold took 74 us against 50 us, so the centring was taken out again.

The 10 mV margin at the crossings is therefore not met. The binding rows hold with 8.5 mV to
spare, so nothing fails in sign-off, and the margin stays open until the core changes for the
wake-up below.

Wake-up over mismatch
---------------------

The wake row is judged on the nominal sample, where VREF and VO agree to well under a millivolt
at the release. In a real part they differ by the offsets, and after the release VO has to move
by A times VREF's offset plus (Ra/Rc + A) times the amplifier's, 31 and 50 mV per millivolt. With the drivers off the amplifier's closed-loop bandwidth is about 10 kHz at ss_cold
(a 17 us time constant after the release, seen in the centring trial above), so such a step
takes several tens of microseconds to come within 10 mV. Ten mismatch samples at ss_cold woke in
31 to 78 us, eight of them over 50 us (``signoff sim signoff/padbalancer.toml wake --corner
ss_cold --samples 10``, extracted core). The project row ``wake_mc`` keeps this in CI. Three
changes, in the sections below, brought it inside 50 us: the array drawn in blocks, the clamp
opened ahead of the drivers' release (pb_rel design notes), and C1 and CF from a smaller MIM unit
with the amplifier's bias doubled.

Side-wall coupling in the feedback array
----------------------------------------

The network's res_high_po segments sit 0.85 um apart, so neighbouring bodies couple through their
side walls. The first array interleaved the arms nearly letter by letter, and in its extraction Ra
coupled 69.5 fF into R1 and 89.7 fF into Rb. Ra carries VO's swing, while R1 and Rb end on the
summing node, so this coupling feeds current into the summing node that C1 and CF do not balance.
With the drivers parked it put a pole-zero pair near 8 kHz into the response from the amplifier's
offset to VO, and about 40 % of VO's step after the clamp opened settled with close to 19 us at
ss_cold.

The array is now drawn in blocks. Read from the left edge to the centre, its left half is 11 Ra,
a dummy, 7 R1, a dummy, 26 Rb, a dummy, 13 R1, one Rc, 29 Ra, one Rc, 9 Rb, a dummy and 5 R1.
The right half mirrors it with Ra and Rb exchanged, so a left Rb block is an Ra block on the right
and is fenced with dummies in the same way. Every Ra segment therefore has only Ra, Rc or dummy
neighbours, and R1 never touches Rb either. The block sizes keep the centroids of all four arms
at the centre and give R1 the same second moment about it as Ra and Rb (within 0.2 %), so a
linear gradient cancels in the gain and a quadratic one nearly does. Each arm runs through its
columns in order, so two neighbours in a block differ by one unit's drop. The dummies are shorted
to VSS like the end dummies, and LVS ignores them, so the schematic is unchanged.

The links from one Ra block to the next cross other arms' columns. They run on head tracks
outside all other links, because a track near the heads is crossed by the stubs of every net
beyond it, at about 0.2 fF a crossing. Before that change the blocks still left 11.4 fF from Ra
into R1 and 6.4 fF into Rb.

.. list-table:: Couplings between arms in the extraction (``signoff run signoff/pb_core.toml``, arms traced through the resistor chain)
   :header-rows: 1

   * - Arms
     - Interleaved
     - Blocks
   * - Ra and R1
     - 69.5 fF
     - 5.9 fF
   * - Ra and Rb
     - 89.7 fF
     - 4.4 fF
   * - R1 and Rb
     - 49.0 fF
     - 14.2 fF

The coupling from Rb into R1 hardly matters. Both arms end on the summing node, and their far
ends (E and the tee) barely move while the drivers are parked, so little current flows through
it. Taking it out of the old extraction left the offset response unchanged.

.. list-table:: Gain from the amplifier's offset to VO, parked core at ss_cold, 1 V in series with the input pair's VREF gates
   :header-rows: 1

   * - Core
     - 1 Hz
     - 5 kHz
     - 10 kHz
     - 20 kHz
     - 50 kHz
   * - schematic
     - 50.9
     - 50.4
     - 49.1
     - 44.7
     - 29.5
   * - interleaved array, extracted
     - 50.9
     - 46.0
     - 37.9
     - 28.3
     - 20.7
   * - blocks, extracted
     - 50.9
     - 49.9
     - 47.6
     - 41.7
     - 27.2

In a 1 mV offset step on the same bench 16 % of VO's step is left after 10 us and 4 % after
20 us, against 11 % and 1 % on the schematic and 37 % and 21 % with the interleaved array.

The blocks cost eight more dummies, 217 columns in all. The OTA and the driver moved 7 um to the
right and the core is 294 by 154 um, 45,247 um2 (area figure of ``signoff run
signoff/pb_core.toml``). The core's loop keeps 68.5, 70.7 and 66.4 deg at tt, ss_cold and ff_hot
(core_pm, same run).

Ten mismatch samples at ss_cold now wake in 34.9 to 58.4 us, five of them over 50 us, with the
clamp opened ahead of the drivers (see the pb_rel design notes) and IBAMP unchanged
(``signoff sim signoff/padbalancer.toml wake --corner ss_cold``, extracted core). The schematic
core reads 35.2 to 52.0 us with two over 50 us on the same command with ``--schematic``, so the
array is no longer what holds the row. In the slowest samples VO has to move 100 to 180 mV after
the clamp opens at about 29 us, and it still needs close to 30 us for that. With IBAMP doubled
(same command, before the Ra links moved outside) the worst sample went only from 59.3 to
53.4 us and three samples stayed over 50 us, so the remaining settling is not set by the
amplifier's speed alone.

Window over 300 samples
-----------------------

``make mc`` ran the window bench on 300 fixed-seed mismatch samples at each corner
(``doc/records/window_mc.rst``). Every edge has a sigma of 2.0 mV, against 4.7 mV for the
IPCC-22V of the dissertation "Design and Implementation of Cause-Based and Consequence-Based
Control Circuits for Active Charge Balancing in CMOS Integrated Neural Stimulator" (section
6.2), and all 1800 edges lie between 36.0 and 54.8 mV. That run was made on the interleaved
array, before the blocks above and before the smaller MIM unit and the doubled bias of the next
section, and it was not run again. The blocks moved the nominal edges by at most 0.01 mV at the
three corners (``signoff sim signoff/padbalancer.toml window --corner tt,ss_cold,ff_hot
--samples 0`` before and after, and the sign-off run on commit ee960a9), as they must, because
the array's devices and values are unchanged and a DC sweep does not see the side-wall
capacitance. The smaller units and the doubled bias moved them by at most 0.03 mV on the same
command.

Settling after the clamp opens
------------------------------

While the clamp is closed the OTA is a follower, so VOF and the summing node both sit at VREF plus
the offset. C1 then already holds the charge it will hold once the loop runs, but CF holds none.
In the running loop the summing node carries no net charge at rest, because C1/CF equals the
network's resistor ratio. So when the clamp opens, CF has to take CF times VO's whole step, and
that charge can only come through the resistors. VO therefore settles with the network's own time
constant, R1*C1 (equal to the T-network's transresistance times CF), and not with the loop's
bandwidth. An AC run does not show this mode, because C1's zero cancels it in the response from
the offset, while the clamp's starting state excites it fully.

With C1 built from 4.2 um units R1*C1 came to close to 9 us at ss_cold. In the slowest mismatch
sample VO had to move 180 mV after the clamp opened at 29.3 us, its error fell by e every 8.7 to
8.9 us, and the summing node stayed within 1.2 mV of its final value the whole time (wake deck of
sample 5 at ss_cold rerun with probes). The OTA's speed matters only while it is not much faster
than this mode, which at 250 nA it was not, so the first microseconds after the release were slow
as well. We tried both levers on the same sample, on the schematic core, by editing the netlist of
``signoff sim signoff/padbalancer.toml wake --corner ss_cold --schematic``:

.. list-table:: VO after the clamp opens, sample 5 at ss_cold, schematic core
   :header-rows: 1

   * - Change
     - VO error at 40 us
     - Within 10 mV from
   * - none
     - -54.1 mV
     - 51.9 us
   * - IBAMP doubled
     - -29.4 mV
     - 46.6 us
   * - C1 and CF halved
     - -30.4 mV
     - 44.0 us
   * - both
     - -3.6 mV
     - 38.0 us

The MIM unit is now 2.97 um instead of 4.2 um, which halves C1 and CF and so R1*C1. The wiring
beside C1 does not shrink with the units, so C1 needs 33 of them to keep C1/CF at 30.9 (41 fF of
wiring beside C1 and 2.7 fF beside CF in the extraction). The core's outline and area are
unchanged. IBAMP is doubled to 500 nA as well (see the pb_bias design notes).

.. list-table:: Wake-up over 10 mismatch samples at ss_cold (``signoff sim signoff/padbalancer.toml wake --corner ss_cold -j 3``, extracted core)
   :header-rows: 1

   * - Core
     - Samples
     - Over 50 us
   * - 4.2 um units, 250 nA
     - 34.9 to 58.4 us
     - 5
   * - 2.97 um units, 33 in C1, 250 nA
     - 32.4 to 50.8 us
     - 1
   * - 2.97 um units, 33 in C1, 500 nA
     - 30.7 to 43.1 us
     - 0

Note that the smaller CF makes the clamp's own charge injection move VO twice as far. At tt VO
now jumps by about 23 mV when the clamp opens (7 mV before), and the nominal wake-up at tt went
from 26.3 to 28.8 us (``wake --corner tt,ff_hot --samples 0``). The core's loop keeps 74.0, 77.7 and
69.9 deg at tt, ss_cold and ff_hot (core_pm, ``signoff run signoff/pb_core.toml``).
