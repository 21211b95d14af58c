Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases through it and reported the faults below, each with a failing
case. The first nine came from the review of the plan before any circuit existed; the last three
came from a second reading of the plan. Severity A breaks a binding row, B is likely to break one at
a corner, C costs margin or breaks a CI check.

Every entry names the run or test that now covers it. A bench named here runs in ``signoff run
signoff/padbalancer.toml`` at tt, ss_cold and ff_hot unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 5 30 27

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 1
     - A plain feedback resistor of about 33 MOhm is a distributed line of 1.1 pF with a 38-51 us
       time constant. Waking with VO at a rail, the amplifier needs about 75 us at ss_cold to
       settle within 10 mV, against 50 us.
     - A
     - T-network feedback built from one 100 kOhm unit segment, and a clamp from VO to the summing
       node that holds the amplifier as a follower until ENG, so VO only moves by the offset step.
     - ``wake`` (rows wake, charge_on, charge_off), with a balanced pulse before EN rises and every
       resistor as unit segments in the schematic.
   * - 2
     - With both drivers off the only feedback runs through the distributed line, and a lumped
       resistor hides its phase lag, so which stability row fails flips between schematic and
       extraction.
     - A
     - Unit segments in the schematic as in the layout. The OTA bandwidth is set by the drivers-off
       loop, and the network is compensated (C1 across R1, CF across the feedback) so that the
       loop through a conducting driver keeps its margin.
     - ``amp_stb`` and ``loop_stb`` (10 uA and 80 uA, sourcing and sinking) on the segmented
       schematic. The extracted core is not built yet.
   * - 3
     - MP parked with VDD across gate and drain draws about 3.4 uA of GIDL at ff_hot in the
       L 0.8-1.0 um bins, 34 times the sleep limit.
     - A
     - Every pfet_g5v0d10v5 that holds the supply from gate to drain in sleep has L of at least
       1 um (the drivers and their switches use 1.5 um) and is drawn as single fingers. The gm/ID
       tables carry an off-current column. Those sweeps found no such leakage in single-finger
       devices at any length. They did find it where a device with narrow fingers (nf above 1)
       falls outside its model bin, which is why wide devices are separate instances.
     - ``sleep`` at 70 C at every corner (worst 2.2 nA at ff_hot), and
       ``sizing/tables/off_current.csv``.
   * - 4
     - With VDDL missing the level shifter's latch holds whatever state it had, awake at about
       4.7 uA or random at power-up.
     - B
     - A weak default towards sleep from the VDD side, so EN low or VDDL missing both mean sleep.
     - Project rows ``vddl_loss`` (VDDL and EN collapse while awake) and ``vdd_ramp`` (VDD ramps
       with VDDL at 0), at 70 C at every corner.
   * - 5
     - Benches drove EN from 1.8 V, but VDDL is 1.62 V at ss_cold, so the level shifter's flip
       margin was never exercised.
     - B
     - Every bench drives EN from a source at the corner's VDDL through 1 kOhm with 5 ns edges,
       and the latch is sized at ss, 0 C, 5.5 V with EN at 1.62 V.
     - ``startup`` and ``wake`` at ss_cold. The level shifter alone was also run at ss, 0 C,
       5.5 V with EN at 1.62 V during its design (delay under 5 ns). That run is not part of CI,
       and the crossing runs of every block are on the pending list.
   * - 6
     - Releasing the parked gates kicks VO by about 60 mV, which the slow loop then has to settle
       inside the wake budget.
     - C
     - Rather than trimming the gates' capacitances, the release is break-before-make. ENG opens
       the clamp and lifts the park, and the pass switches close about 0.3 us later, so the
       gates' charge lands on the OTA's output and not on the summing node (see the driver's
       design notes).
     - ``wake`` at every corner (rows wake, charge_on, charge_off).
   * - 7
     - The settle estimate puts E on the edge, but a conducting driver needs its overdrive, so the
       removal takes 5.0 ms at a 45 mV edge and 6.9 ms at 65 mV.
     - C
     - Both nominal edges aimed at 40-48 mV.
     - ``gap`` from +200 mV and -200 mV. A design run outside CI with the edges at 61-69 mV
       settled in 7.39 ms at ss_cold (driver design notes).
   * - 8
     - A planted fault of one missing feedback segment moves an edge by 1.5 mV and is caught by
       nothing.
     - C
     - The planted fault draws R1 with three times its segments (gain about 11, edges near
       130 mV).
     - Not built yet; on the pending list.
   * - 9
     - A 10 s model run with 1 us print steps makes ngspice cap its step at the print step.
     - C
     - The long-run deck sets its own maximum step.
     - Not built yet (the model); on the pending list.
   * - 10
     - With R1 of 1 MOhm, ordinary mismatch of the two OTAs and the divider puts about 40 % of
       parts over the 2 nA zero-residue current at ff_hot, while the nominal sample passes.
     - A
     - R1 raised to 5 MOhm (50 unit segments) with the T-network rescaled for the same gain.
     - Project row ``leak_mc``, 40 fixed-seed mismatch samples at ff_hot.
   * - 11
     - The leak bench measured through Cdl, which takes up the offset, so it read near zero for
       almost any offset or leakage.
     - A
     - Cdl is replaced by a short in the leak bench and the return source's current is printed.
     - ``leak`` and ``leak_mc``.
   * - 12
     - A bias that starts a millisecond late passes both the startup and the wake rows, because the
       start-up current is compared with its own final value and VO rests at E with the amplifier
       off.
     - A
     - ``startup`` compares the branch current with an EN-high operating point solved apart, and
       fails below a fixed floor. ``wake`` fails when ENG never rises and counts no settling
       before ENG.
     - ``startup`` and ``wake``, and the tests of their measurements in
       ``tests/test_measure.py``.
