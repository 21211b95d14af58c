pb_ota design notes
===================

The figures below come from block testbenches run on the schematic during design, outside CI.
Those decks are not part of the repository, and the whole circuit is held by the sign-off benches.

These are the first sizings of the OTA that did not work, with the cause and the fix that is now in
the cell.

Phase margin of the first sizing
--------------------------------

The first cut had four W=8 L=8 fingers a side and a plain stacked mirror, and its unity-gain phase
margin was 27 to 32 deg at 1 MHz. The model gives each long pair finger about 44 fF of
drain-to-gate transcapacitance, so INN couples straight into D with the wrong sign, and the slow
mirror passes it on to X. We cut the pair to 192 um2 a side, added 0.5 pF from D to VDD and raised
the nulling resistor to about 250 kOhm. The margin is now 60 deg at tt and 53 deg at ff_hot.

Nulling resistor too large
--------------------------

With 600 um of res_high_po the zero flattened the loop gain just under 0 dB above the crossover,
and at ss_cold the gain margin was 2.4 dB. Five 51 kOhm units keep the gain margin above 8 dB at
every corner.

Systematic offset
-----------------

The systematic offset was 0.38 to 0.50 mV. XM6 runs in weak inversion while the mirror has 0.5 V of
overdrive, so X sits 0.4 V above D, and with a first-stage gain near 1000 that is 0.4 mV at the
input. Moving XM6 into strong inversion to match cost 20 deg of phase margin. Instead the pair got
nmos cascodes with their gates on D, and the mirror became a self-cascode. The offset is now 0.11 to
0.15 mV.

Second stage turning on without bias
------------------------------------

The first off-state pull-up on X was a pfet held off (W=2 L=0.5), relying on its leakage. With IB
at VSS and INP 0.3 V above INN, the pair passed the tail's leakage from X, X fell to 1.8 V and XM6
sourced 1.4 mA into OUT. Leakage against leakage decides nothing here. XMPX now clamps X to VDD
whenever G is low, and G is held up only by a mirror of IB. X stays at VDD for any input and OUT
voltage with IB at VSS.

Output at VSS after every wake
------------------------------

At every wake both OTA outputs fell to VSS within 40 ns and stayed there for several
microseconds. In the wake deck at ss_cold (one balanced pulse before EN, schematic, run outside
CI) VREF sat at 0 V from 220.3 to 225 us and VO until 228 us, and the pin current into E peaked
at 78 uA. Two things combine. The bias start-up pulls vbp and vcp to ground for about 0.4 us, so
every bias output carries some 25 uA, and XM7, mirrored straight from IB, passed that on five
times over while X still sat at VDD from its sleep clamp. The buffer's input MID also starts at
VSS, so the buffer had nowhere better to go until MID was up.

We first fed XM7 from a 30 nA copy taken at PB through a diode, expecting the small current to
need 2 us to charge XM7's gate. The surge pulled PB down with everything else and charged the
diode's node within 0.1 us, so nothing changed. A start-up kick ten times weaker (XMU2 and XMU3
at L=20 in the bias) cut the surge by only a tenth and did not help either. A filter of 1 MOhm
and 1.2 pF of pfet gate between that diode and XM7's gate worked at wake, but asleep the diode
held the leakage that XMSP mirrored from XMPN. It sat at 0.4 V, and at 70 C each XM7 drew
5 to 17 nA out of its output, which dragged VREF and VO down and pulled the same current out of
the electrode through R1 (the ``vddl_loss`` and ``vdd_ramp`` decks read 11 to 17 nA on the E
pin, ``signoff sim`` at ff_hot and ss_cold on the schematic). A wide leaker on the diode only brought it from 0.4 to 0.35 V, and an inverter on G to
switch it off drew 22 uA while G decayed through mid-rail after a VDDL loss.

XM7's gate now follows IB itself through the filter. IB is held at VSS asleep by the bias
block, so the sink is off asleep, and the surge at wake is lost in the filter. In the ss_cold
wake deck (``signoff sim`` on the schematic, outside CI) VO now falls no lower than 0.78 V (from 3.8 V after the pulse, towards 2.25 V), the
peak pin current at wake is 21 uA, VREF settles by 233 us and ENG comes at 254 us. The lowest
point is an undershoot while VREF comes down from where the pulse left it, 8 us after the
wake, not a slam at the wake itself. The wake bench prints the peak current at every corner as
``ipeak_on_ua``.
