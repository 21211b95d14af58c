pb_bias design notes
====================

The figures below come from block testbenches run on the schematic during design, outside CI.
Those decks are not part of the repository, and the whole circuit is held by the sign-off benches.

Plain pfet mirror copied the core with a 9 % error
--------------------------------------------------

The first cut mirrored the outputs straight from the diode XMP2 with unit pfets of W=1 L=10
and no cascodes. XMP2 sits at one Vsg (about 1.1 V) while the outputs and XMP1 see 3.5 to
4.5 V. In weak inversion the drain voltage moves the current through DIBL, so at tt the
outputs carried 2.5 x 1.09 times the branch current and XMP1 carried 9 % more than XMP2.
The error was 8 to 9 % at every corner, on top of a corner spread that already used most of
the +-30 %, and IBAMP came to 420 nA at ff_hot with a 1 V load. We added the cascode bias
branch (XMP3, XMP3C, XMN3) and cascoded XMP1 and every output, so every main pfet has the
same source-drain voltage as XMP2. Against the branch current read across the resistor,
the ratio is now 2.51 at ss_cold and 2.54 at tt. At ff_hot it reads 2.59 with the load at
1.5 V and 2.73 at 0.5 V. The extra current is impact ionization in the output cascodes and
in XMN2, which see about 3.8 V from drain to source.

Resistor centred for the corner spread
--------------------------------------

With 24 resistor units the outputs came to 280 nA at tt and 388 nA at ff_hot (0.5 V load),
55 % above target. The multiplier runs close to weak inversion, so its current follows T/R,
and ff_hot combines 70 C with low resistors while ss_cold has 0 C with high ones. That spread
is about 1.7 : 1 from ss_cold to ff_hot, so the nominal has to sit below 250 nA to keep both
ends inside +-30 %. With 30 units the outputs are 226 nA at tt, 185 nA at ss_cold and 301 to
316 nA at ff_hot.

Amplifier current doubled for the wake-up
-----------------------------------------

IBAMP has 10 output units instead of 5, so the amplifier gets twice the current of the other
outputs. After the clamp opens, VO settles with the feedback network's R1*C1 as long as the
amplifier is clearly faster than that mode, and with 5 units it was not (see the pb_core design
notes). The smaller MIM units
alone left one of the ten ss_cold mismatch samples at 50.8 us, and with the doubled current the
slowest one wakes in 43.1 us. The active current at tt is now 6.14 uA against 4.48 uA, and the
supply current asleep at ff_hot is 2.83 nA against 2.80 nA (``signoff sim
signoff/padbalancer.toml active --corner tt`` and ``sleep --corner ff_hot``). The larger bias
surge raises the peak electrode current at wake from about 17 uA to between 34 and 52 uA over
the three corners, for about 20 ns, while the charge per edge stays below 1.4 pC.

Outputs for the track
---------------------

IBPI (pb_pi) and IBIOC (pb_ioc) are one output unit each, built like the others with a cascode,
plus a series pfet gated by OC5B and two pull-downs to VSS, one on EN5B and one on OC5B. So the
track's blocks get current only while the macro is awake in twin-track mode, and their bias
pins rest at VSS otherwise. The series switch has L = 1 um because it holds VDD from gate to
drain whenever OCEN is low.

=========================  =======  =======  =======
figure                     tt       ss_cold  ff_hot
=========================  =======  =======  =======
IBPI and IBIOC, each (nA)  45.0     37.1     60.1
=========================  =======  =======  =======

These come from a block testbench outside the repository (output at 0.6 V, 2026-12-21). With
OC5B high the supply falls by the two outputs (90 nA at tt).

The two new units load vbp and vcp like two more outputs, which slows the start-up with OCEN
low from 2.59 to 2.81 us at tt and to 3.14 us at ss_cold, against 2.85 us before
(``signoff sim signoff/padbalancer.toml startup --corner tt`` and ``--corner ss_cold``, run
2026-12-21 on the top with the track).
