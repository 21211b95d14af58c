pb_rel design notes
===================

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

Power-up with EN already high
-----------------------------

The first release timer returned CT to VSS and charged it only through XMR while EN5 was low.
When VDD came up with EN already high, EN5 followed VDD at once, ct started empty and ENG rose
with the supply. The gates were released to an OTA with no bias yet, VO sat near VDD and MN
pushed current into E. The ``vdd_on`` bench on the first cut reads 2.67 nC at tt with ENG at
15 us, during the ramp. CT is now returned to VDD, so ct rises with the supply and the timer
starts full, as after a sleep. ENG then comes 37 us after the ramp starts at tt and 44 us at
ss_cold, and the charge is 0.5 pC at tt (``signoff sim`` of ``vdd_on`` on the schematic). The
timer now sits in its own block outside the core, so ENG is a net of the top level and
survives extraction.

Wake-up at the slow crossing
----------------------------

The plan expected the wake-up near 42 us at ss, 0 C and 5.5 V, against 50 us. The crossing run
reads 37.3 us there, with the extracted core (``doc/crossings.rst``), the slowest of all the
nominal runs (ss_cold at 4.5 V reads 34.6 us). The timer has to pull ct from VDD down to the
inverter's threshold, near VDD/2, with a current that hardly depends on the supply, so its delay
grows with VDD.

Clamp opened ahead of the drivers
---------------------------------

The timer now has two thresholds on ct. A second inverter, skewed towards its pfet (XE1P W=2 L=4
against XE1N W=0.5 L=8), trips near 0.57 VDD and raises ENG, which opens the amplifier's clamp.
The old chain trips near 0.4 VDD and raises REL, which lifts the park, and the pass switches
follow on RELD about 0.3 us later, as they followed ENG before. VO can then settle on the
amplifier's offset while the drivers are still parked. Going to sleep, ct rises through both
thresholds within nanoseconds, so ENG is taken as early or PASS and the clamp closes only after
the pass switches have opened. The ``wake`` and ``vdd_on`` benches take PASS rising as the
release.

.. list-table:: Nominal sample, extracted core (``signoff sim signoff/padbalancer.toml wake``)
   :header-rows: 1

   * - Corner
     - ENG after EN
     - PASS after EN
     - Wake-up
   * - tt
     -
     - 26.2 us
     - 26.3 us
   * - ss_cold
     - 28.9 us
     - 35.5 us
     - 35.6 us
   * - ff_hot
     -
     - 17.3 us
     - 23.4 us

ENG was probed at ss_cold only, on a rerun of the bench's deck. The threshold cannot sit much
nearer VDD. VREF comes out of sleep wherever the electrode left the network (3.8 V at ss_cold in
the bench), slews down, undershoots to about 1.0 V and is within 0.2 mV only about 20 us after
EN at ss_cold. The timer runs about twice as fast at ff_hot as at ss_cold (PASS above), and a
clamp opened into a ringing VREF rails the amplifier, which then hands the rail to the drivers
at PASS. An earlier threshold at ss_cold therefore needs a faster VREF wake at ff_hot first.
The table is from the core before C1 and CF moved to the smaller MIM unit and the amplifier's
bias doubled, which closed the wake-up over mismatch without moving this threshold (pb_core
design notes).

At ff_hot the clamp now opens before VO has settled on its offset, and VO then takes about 6 us
after PASS to come within 10 mV, so the nominal ff_hot wake-up went from 16.7 to 23.4 us.
