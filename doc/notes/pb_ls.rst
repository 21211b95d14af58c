pb_ls design notes
==================

The figures below come from block testbenches run on the schematic during design, outside CI.
Those decks are not part of the repository, and the whole circuit is held by the sign-off benches.

Latch held awake by EN without VDDL
-----------------------------------

The first cut had the set pull-down (XM3) straight to VSS and relied on EN falling together
with VDDL. With VDDL stepped to 0 V but EN left at its high level, XM3 kept the sleep node low
against the default stack, and the latch stayed awake at 0.51 uA (tt) and 0.61 uA (ff_hot).
We put XM4 in series with XM3 and gate it from VDDL itself, so losing VDDL opens the set path
whatever EN does. The latch then falls to sleep within 0.35 us at every corner, whether EN
falls or not.

Set path too weak at the slow crossing
--------------------------------------

With XM4 added, the first sizing (pull-downs W=2 L=0.5, latch pfets W=0.42 L=1) still flipped
in about 5 ns in the transient, but only because XM7 turns on before the sleep node reaches
mid-rail. A DC check at ss, 0 C, VDD 5.5 V and EN at 1.62 V showed the set path sinking 74 uA
at mid-rail against 82 uA from XM6, so there was no margin left for mismatch. Widening the
pull-downs to W=3 and lengthening the latch pfets to L=2 gives 112 uA against 42 uA at the
same point, and the delay stays under 6 ns.

Static variant for OCEN
-----------------------

OCEN is high and static in twin-track mode, through sleep too. pb_ls's default stack draws
current whenever its input is high and VDDL is present (178 nA at tt, 245 nA at ff_hot), and
that alone would use most of the 100 nA the macro may draw asleep. A longer stack is not a way
out, because the current only falls as 1/N with the number of devices and L = 20 um is the
longest the kit's bins allow. About a hundred devices would be needed for 20 nA at ff_hot.

pb_ls_static therefore keeps pb_ls's input, set and reset paths, latch and drivers, and puts
two diode-connected pfets on top of a stack of four VDDL-gated ones. While VDDL is present the
diodes drop the gated devices' sources close to VDDL plus their threshold, so the stack runs in
weak inversion. Once VDDL is gone the gates go to VSS and the same stack pulls hard. EN, SMP and
RST keep the plain pb_ls, EN because its rows must not move, SMP and RST because they are high
only while awake. pb_ls_static is defined in the top's file, cells/padbalancer.spice, because
the sign-off configuration takes only the subcircuit named after each listed cell file.

==============================================  =======  =======  =======
figure                                          tt       ss_cold  ff_hot
==============================================  =======  =======  =======
default stack, VDDL present, into 0 V (nA)      0.18     0.02     3.4
default stack, VDDL missing, into VDD/2 (nA)    9.8      0.97     34
OCEN shifter supply, input high (nA)            0.22     0.04     4.0
OC5 falling after VDDL is lost (us)             2.9      7.6      1.8
==============================================  =======  =======  =======

The first three rows come from block testbenches outside the repository and the last from a
whole-circuit one with OCEN, SMP and RST held at their high level after VDDL collapses (all run
2026-12-21). In that run SMP5 and RST5 fall too, and the supply settles at 0.9 nA (ss_cold) and
4.2 nA (ff_hot). With VDD ramped in 10 us without VDDL, OC5, SMP5 and RST5 stay below 0.61 V
during the ramp (EN5 reaches 0.67 V), and the supply settles at 0.76 nA (ss_cold) and 3.8 nA
(ff_hot).

Latch left half flipped without VDDL
------------------------------------

The first cut of pb_ls_static was pb_ls with the new stack and nothing else. With VDDL gone, the
diodes only lift sleep to about 3.35 V at tt, two diode drops below VDD. wake stayed high, so
XM6 never turned on, and XM16 was left half on with EN5 at 44 mV and current flowing through the
output stage. We added XM20, an nfet on wake gated by sleep. It pulls wake down once sleep is
above its threshold, and XM6 then takes sleep to VDD. In the awake state sleep is low and XM20
is off, so the set path still fights only XM6, as in pb_ls.
