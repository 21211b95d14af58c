pb_driver design notes
======================

Release timer fooled by the bias start-up
-----------------------------------------

The first release timer discharged CT with a plain mirror of IB. The bias block's start-up
pulls its output mirrors hard for about a microsecond, and IB carried some 20 uA (7 pC) in that
time, so CT emptied at once and ENG rose together with EN. The gates were released to an OTA
that had no bias yet, VO sat at VSS, MP sank 200 uA from the electrode and the wake bench read
-1.7 nC on the rising edge at tt. A 1 MOhm and 2 pF filter (RF, CFI) now sits between the diode
and the timer's mirror, so the timer counts the settled current. ENG comes 25 us after EN at tt,
35 us at ss_cold and 17 us at ff_hot, and the charge per edge is 4 pC (sign-off run of
2026-12-20, schematic).

Parked gates kicked the summing node
------------------------------------

With the pass switches and the clamp driven by the same ENG, the pass switches began to conduct
while the clamp still tied VO to the summing node. The parked gates' charge then landed on the
summing node, which holds 1.3 pF through C1, and raised it by 220 mV. After the clamp opened the
amplifier drove VO down to 0.7 V, MP sank 16 uA and the rising edge put -0.18 nC into the
electrode. The pass switches now follow a copy of ENG delayed by about 0.3 us (break before make:
pass = ENG and ENGD, park = neither), so the gates' charge lands on the OTA's output, which
absorbs it in well under a microsecond. VO moves by 7 mV at release at tt.

Window edge at its slow limit
-----------------------------

A design run outside CI checked how much of the 8 ms the widest window leaves. With Rc drawn as
six units instead of four (gain about 21), the edges came to 61-67 mV at tt, 61-69 mV at ss_cold
and 59-64 mV at ff_hot, and the residue from +200 mV settled in 7.15, 7.39 and 6.80 ms
(`signoff sim` of the window and gap benches on a modified copy of the cells). The nominal design
keeps both edges near 45 mV, which settles in 5.25 ms at ss_cold.
