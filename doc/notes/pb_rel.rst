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
electrode. The pass switches now follow a delayed copy of the release (break before make:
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
follow on RELD, as they followed ENG before (0.3 to 0.5 us later since the delay was rebuilt, see
below). VO can then settle on the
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

Break before make was a few nanoseconds
---------------------------------------

The delay from PARK falling to PASS rising came from a slow inverter charging 50 fF, and it
measured 9.8 ns at ss, 0 C and 5.5 V, against the 0.3 us that these notes claimed. The order
held, but only by the inverters' skew. RELDB is now discharged through XD1S, a copy of the
timer's filtered bias diode (about 250 nA), into 18 fF, so the delay is a current into a
capacitor at every corner. The ``wake`` bench prints it (``bbm_ns``). On the extracted core it
reads 417 ns at tt, 502 ns at ss_cold and 305 ns at ff_hot, and 233 to 586 ns over ten mismatch
samples at ss_cold and at ff_hot with VDD at 4.5 V (``signoff sim signoff/padbalancer.toml wake``,
2026-12-21). Going to sleep the pull-up of RELDB is not starved, because the bias is gone within
nanoseconds.

Release on a slow supply ramp
-----------------------------

With CT returned to VDD, ct follows the supply only while CT*dVDD/dt beats the timer's sink. On
a 1 ms ramp with EN high the bias starts near 1.5 V of supply, the timer counts from there, and
the drivers were released while VREF and VO still sat at VDD. MN then pushed +0.84 nC into the
electrode at tt and +1.21 nC at ff_hot (``vdd_on`` with ``ramp`` at 1 ms, extracted core).

The timer now counts only while VREF is ready: two comparator pairs, each skewed 1:4 for an
offset of about 45 mV in weak inversion, check VREF against the divider's MID from above and
from below, and XMDG stops the timer's sink while either fails, so ct holds where it is. VREF
leaves VDD only once its buffer is biased and has headroom, and until then ct follows VDD through
CT whatever the ramp's rate. After a wake the same check keeps the timer from counting while
VREF rings, so CT was cut from 0.6 to 0.45 pF to keep the wake-up where it was.

The first version pulled ct up to VDD through a pfet while VREF was off MID, which also parked
the drivers again on a dip of the supply. That pull-up closed a loop from ct through ENG, the
clamp and the T-network's shunt arm back to VREF, and the operating point that ``startup`` and
the stability benches need no longer converged: ngspice fell back to a transient of 10 us with
the bias still off, and ``startup`` at ss_cold read no bias current and ``loop_stb`` at ff_hot no
gain. Gating the sink leaves no such loop. A dip to 3 V for 100 us now leaves the drivers
released (0.09 nC into the electrode at tt in the clean-clone sign-off run on 503036a), and the
row ``vdd_dip``
holds it at every corner. Asleep, the comparators have no bias and their outputs are pulled
low (XAS3, XAS4), because floating inputs made the gates behind them draw 10 to 13 uA at ff_hot
in the first version.

On the 1 ms ramp the charge is now 0.05 nC at tt and ss_cold and 0.76 nC at ff_hot
(``signoff sim signoff/padbalancer.toml vdd_on --at ramp=1e-3``, 2026-12-21). At ff, 70 C and
4.5 V it is 1.00 nC, just over the 1 nC limit, and that case is a row of its own
(``vdd_on_ff_4v5``) that stands in the pending list. What remains is the core amplifier's own
start. Powered up with the clamp closed, its output comes up with the supply and sits at VDD,
where the clamp also holds its inverting input, outside its input range. It leaves that state
only near 2.65 V of supply at ff, 70 C and 4.5 V, while VREF's buffer, at half the core's bias,
is ready from about 2.3 V. The timer then releases the drivers within about 10 us, and MN
sources up to 18 uA while VO still sits near VDD. Four attempts to hold the release until the
core's amplifier works were simulated on that crossing and on the stability benches, and none
is in the design:

1. A window check of VO against MID, active until ENG. The crossing read 0.05 nC and ff_hot
   0.05 nC, but the check and ENG form a loop through ct, and no operating point of the
   stability benches solves it. ngspice fell back to a transient operating point with ct half
   discharged and the clamp closed, and ``amp_stb`` at ff_hot read 52 deg instead of 76 deg.
   One of ten mismatch samples of ``wake`` at ff_hot never settled (498 us).
2. The same check latched until sleep, so that ENG takes no part in it. The latch set while the
   supply was still too low for the comparators to mean anything, and ff_hot was back at
   0.76 nC. The stability benches still had no operating point.
3. A replica of one side of the core's first stage at its current density, which reads nothing
   of VO. It reported headroom at 1.94 V of supply at the crossing, far below the 2.65 V where
   the core leaves its state, because the state is set by the input range and not by the first
   stage's headroom. The crossing stayed at 1.00 nC.
4. A one-sided check that VO sits a pfet threshold below VDD, active until ENG. The loop through
   ct is the same as in the first attempt, and ``amp_stb`` at ff_hot again read 52 deg with the
   operating point taken from a 200 us transient (ngspice's ``optran``).

The state itself sits in the drawn core (its input range with the clamp closed) and is left
for a change of the core.

.. list-table:: Release after EN, extracted core, nominal sample (``signoff sim`` of the ``wake`` bench with its waveforms kept, 2026-12-21)
   :header-rows: 1

   * - Corner
     - ENG after EN
     - PASS after EN
     - Wake-up
   * - tt
     - 20.4 us
     - 25.1 us
     - 28.8 us
   * - ss_cold
     - 26.8 us
     - 32.4 us
     - 32.6 us
   * - ff_hot
     - 14.4 us
     - 17.9 us
     - 22.9 us

At ss_cold VREF comes within 45 mV of MID about 12 us after EN and the timer starts there. At
tt and ff_hot VREF settles sooner and ct starts to fall about 10 and 8 us after EN.
