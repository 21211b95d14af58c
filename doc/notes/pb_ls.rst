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
