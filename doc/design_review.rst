Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases through it and reported the faults below, each with a failing
case. Findings 1 to 9 came from the review of the plan before any circuit existed, S1 to S3 from a
second reading of the plan, and 10 to 15 from the review of the first cut on the schematic.
Finding 16 came from our own mismatch runs while closing 14. Findings 17 to 19 came from a review
of the drawn core, and T1 to T5 from the review of the twin-track plan before the track existed.
Severity A breaks a binding row, B is likely to break one at a corner, C costs margin or breaks a
CI check.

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
     - ``amp_stb`` and ``loop_stb`` (10 uA and 80 uA, sourcing and sinking) on the extracted
       core, and ``core_stb`` on the core alone in ``signoff/pb_core.toml``.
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
       5.5 V with EN at 1.62 V during its design (delay under 5 ns). That run is not part of CI.
       The shortest bench of every block at the four crossings is in ``doc/crossings.rst``.
   * - 6
     - Releasing the parked gates kicks VO by about 60 mV, which the slow loop then has to settle
       inside the wake budget.
     - C
     - Rather than trimming the gates' capacitances, the release is break-before-make. ENG opens
       the clamp first, REL lifts the park, and the pass switches close 0.2 to 0.6 us later, so
       the gates' charge lands on the OTA's output and not on the summing node (see the driver's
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
     - Fault ``r1_triple`` (``tests/faults/r1_triple.patch``), aimed at the ``longrun`` row.
       Refitted on the faulted core at tt the model reads a gain of 9.9, edges of 133 and
       119 mV and 148 mV at the end of the first gap (``benches/model_bench.py`` on the
       faulted run's header and extracted netlist).
   * - 9
     - A 10 s model run with 1 us print steps makes ngspice cap its step at the print step.
     - C
     - The long-run deck sets its own maximum step.
     - ``benches/longrun.sp`` runs with a 10 ms print step under ``.options interp`` and a
       50 us maximum step, one point a gap. The ``model`` bench prints its run time
       (``longrun_s``), 7.8 to 8.5 s for 1000 cycles at the three corners in the sign-off run
       on commit ab22feb.
   * - S1
     - With R1 of 1 MOhm, ordinary mismatch of the two OTAs and the divider puts about 40 % of
       parts over the 2 nA zero-residue current at ff_hot, while the nominal sample passes.
     - A
     - R1 raised to 5 MOhm (50 unit segments) with the T-network rescaled for the same gain.
     - Project row ``leak_mc``, 40 fixed-seed mismatch samples at ff_hot.
   * - S2
     - The leak bench measured through Cdl, which takes up the offset, so it read near zero for
       almost any offset or leakage.
     - A
     - Cdl is replaced by a short in the leak bench and the return source's current is printed.
     - ``leak`` and ``leak_mc``.
   * - S3
     - A bias that starts a millisecond late passes both the startup and the wake rows, because the
       start-up current is compared with its own final value and VO rests at E with the amplifier
       off.
     - A
     - ``startup`` compares the branch current with an EN-high operating point solved apart, and
       fails below a fixed floor. ``wake`` fails when PASS never rises and counts no settling
       before PASS.
     - ``startup`` and ``wake``, and the tests of their measurements in
       ``tests/test_measure.py``.
   * - 10
     - VDD ramps with EN already high. The release timer's capacitor was returned to VSS and
       charged only while EN5 was low, so it started empty, ENG followed VDD and the gates were
       released to an unbiased OTA. MN pushed 2.67 nC into E at tt (the ``vdd_on`` bench on the
       first cut reads 2.67 nC with ENG at 15 us).
     - B
     - The release timer is now its own block, ``pb_rel``, outside the core, and its capacitor
       is returned to VDD, so ct rises with the supply and a power-up waits for the bias like a
       wake.
     - Project row ``vdd_on`` (VDD from 0 to the corner's supply in 10 us with EN high, charge
       into E within 1 nC) at every corner, and the tests of its measurement.
   * - 11
     - ``active`` did not preset the double layer, so it started at +356 mV residue and MP sank
       current through the averaging window. The row read 5.63 uA against 4.47 uA at zero
       residue.
     - B
     - Every bench with an electrode presets its double layer (``active``, ``sleep``,
       ``startup``, ``vddl_loss``, ``vdd_ramp`` and ``vdd_on`` to zero; ``wake`` and ``gap``
       already did).
       The supply measurement fails when the mean E-pin current in its averaging window exceeds
       5 nA.
     - ``active``, ``sleep``, ``vddl_loss`` and ``vdd_ramp`` at every corner, and
       ``test_supply_with_conducting_driver_fails``.
   * - 12
     - The loop benches broke the loop between VO and VOF inside a hand-built copy of the core,
       so once the core was drawn the phase-margin rows would have gone on judging the
       schematic. ``wake`` probed the core's inner net eng. C1/CF was 26 against a gain of 31.1.
     - B
     - VOF is a pin of ``pb_core`` that carries everything the OTA drives, and the top level
       joins it to VO. ``amp_stb`` and ``loop_stb`` instantiate the drawn core and break the loop
       between those two pins. ENG is a net of the top level, between ``pb_rel`` and the core.
       C1 is 32 MIM units against one for CF, because the extraction adds 64 fF beside C1 and
       3.3 fF beside CF, which gives C1/CF = 31.0.
     - ``amp_stb``, ``loop_stb`` and ``wake`` on the extracted core at every corner, and
       ``core_stb`` in ``signoff/pb_core.toml``.
   * - 13
     - ``phase_margin`` read a loop of the wrong sign as 252 deg, looked only at the first unity
       crossing and printed no gain margin.
     - C
     - The loop must have the sign of negative feedback at the lowest frequency (the sweeps now
       start at 1 mHz), the margin is the least over every unity crossing, and the gain margin
       is printed. Nyquist's criterion is checked from the Bode data against the number of
       unstable open-loop poles that the bench states. This showed that the reference buffer's
       broken loop has one: the amplifier's shunt arm is a negative conductance on VREF (see the
       testbench notes).
     - ``test_phase_margin_inverted_loop_fails``, ``test_phase_margin_takes_least_of_two_crossings``,
       ``test_phase_margin_one_pole_exact``, ``test_gain_margin_three_poles_known``,
       ``test_phase_margin_positive_feedback_band_fails`` and
       ``test_buffer_loop_with_stated_unstable_pole``.
   * - 14
     - With Rc returned to VREF each window edge carries 1.58 times the amplifier's offset, not
       1.06, so the 4 sigma budget of the plan is spent.
     - C
     - Re-budgeted from the crossings and from 40 mismatch samples on the extracted core (pb_core
       design notes): sigma of an edge 2.1 mV, of which 1.7 mV is the amplifier's offset. The
       sign-off corners keep more than 10 mV to both limits, but the crossings combined with
       mismatch come within 8.5 mV. A four times larger input pair only reached 9.6 mV in a
       trial, and centring the window broke the wake-up, so neither is in the design. The 10 mV
       margin at the crossings is not met and stays open with the wake-up of finding 16.
     - ``window_hi_mc`` and ``window_lo_mc``, and the project rows ``window_hi_mc_5v5`` and
       ``window_lo_mc_4v5`` (40 samples at the two crossings), on the extracted core.
   * - 15
     - At every wake both OTA outputs fell to VSS for several us, and C1 coupled the step into
       E.
     - C
     - The bias start-up surge reached the output sink straight through its mirror. XM7's gate
       now follows IB through a 1 MOhm and 1.2 pF filter, so the sink comes up after the first
       stage and stays off asleep (pb_ota design notes).
     - ``wake`` at every corner, which now also prints the peak E-pin current at wake
       (``ipeak_on_ua``).
   * - 16
     - The wake row is judged on the nominal sample only. After the release VO moves by 31 to
       50 mV per millivolt of offset, at about 10 kHz of closed-loop bandwidth at ss_cold, and 8
       of 10 mismatch samples at ss_cold woke in 54 to 78 us.
     - B
     - The feedback array is drawn in blocks, so Ra no longer couples into R1 and Rb, the clamp
       opens on an earlier threshold of the release timer, C1 and CF come from a smaller MIM
       unit so that R1*C1 halves, and the amplifier's bias is doubled (pb_core, pb_rel and
       pb_bias design notes). Ten samples at ss_cold wake in 30.7 to 43.1 us.
     - Project row ``wake_mc`` (10 samples at ss_cold).
   * - 17
     - VDD ramps from 0 over 1 ms with EN already high. The timer, armed from VDD, counts as soon
       as the bias runs at about 1.5 V of supply, and the drivers were released while VREF and VO
       still sat at VDD: +0.84 nC into E at tt and +1.21 nC at ff_hot on the extracted core
       (``vdd_on`` with a 1 ms ramp on the design before the fix).
     - B
     - The release timer now counts only while VREF sits within about 45 mV of the divider's MID.
       A comparator pair on each side of that window stops the timer's sink otherwise, and ct
       follows VDD through its capacitor meanwhile, so the release follows the reference buffer
       being biased and having headroom, not the ramp's rate. At ff, 70 C and 4.5 V a 1 ms ramp
       still puts 1.00 nC into E, because the core's amplifier starts with VO at VDD and leaves
       that state only near 2.65 V. Four attempts to hold the release for it are recorded in
       the pb_rel design notes, and that case stands as an unmet row.
     - Project row ``vdd_on`` with ramps of 10 us, 100 us and 1 ms, and ``vdd_dip`` (VDD to 3 V
       for 100 us and back), charge into E within 1 nC at every corner, and the tests of the
       measurement with a second release. Project row ``vdd_on_ff_4v5`` (1 ms ramp at ff, 70 C,
       4.5 V), unmet and in the pending list.
   * - 18
     - No row held the release timing at the fast crossing on the final core. At ff, 70 C, 4.5 V
       the timer runs about 18 % faster than at ff_hot against a VREF that still rings.
     - B
     - The ready check of finding 17 opens the clamp on VREF being settled, and the timer then
       runs from there. ``make crossings`` was rerun on the final core.
     - Project rows ``wake_mc_ff_4v5`` and ``charge_on_mc_ff_4v5`` (10 fixed-seed samples at
       ff_hot with VDD at 4.5 V), and ``doc/crossings.rst``.
   * - 19
     - Break before make measured 9.8 ns at ss, 0 C, 5.5 V, not the 0.3 us that the documents
       stated. RELD was a 50 fF node discharged by tens of uA.
     - C
     - RELDB is now discharged through a device starved from the timer's filtered bias (about
       250 nA into 18 fF), which gives 0.2 to 0.6 us over the corners and mismatch.
     - Project row ``release_bbm`` (time from PARK falling to PASS rising, at least 100 ns) on
       the ``wake`` bench at every corner, and ``test_wake_break_before_make_known``.
   * - T1
     - With only an integral term the loop of electrode and integrator is a double integrator,
       and the residue swings inside the window for ever. A resistor in series with the
       integrating capacitor gives a proportional term only while Gm drives it.
     - A
     - The proportional term is a capacitor C_p stacked on C_int. PR5 shorts it before each
       window, so after the window it holds Gm*t_s*r/C_p through the rest of the gap and, as
       the output stage's held gates, through the pulse. Ki = 0.05 and Kp = 0.3 on 2.2 uF, poles
       inside the unit circle from 1.1 to 4.4 uF (pb_pi design notes).
     - ``oc_gain`` on transistors at every corner. ``twin_end`` on the model at every corner
       from reset, cathodic phase 20 % strong and weak, and ``twin_err``, three cycles on
       transistors from the model's state at gap 95 against the model. ``make twin`` (60 cycles
       on transistors at tt, with the model beside them, ``doc/records/twin.rst``) and
       ``make twinrun`` (1000 cycles on the model at each corner on 1.1, 2.2 and 4.4 uF,
       ``doc/records/twinrun.rst``).
   * - T2
     - With the sample switch on the input alone Gm integrates the held input for the rest of
       the gap, 33 times the intended gain.
     - A
     - Gm's output is steered to the stack only inside the window and to a follower of VP
       outside it, and pb_smp ties Gm's input to VREF while the sample switch is open.
     - ``oc_gain`` and ``oc_null`` at every corner, and the planted fault
       ``gm_output_switch_closed`` (Gm's output strapped to VP in the drawn pb_pi and its
       schematic, as if the stack switch were tied closed), caught by ``oc_gain_typical``.
       pb_smp's tie of Gm's input to VREF
       means a closed switch with the dummy switch also stuck would go unseen, because Gm then
       only integrates its own offset.
   * - T3
     - SMP rises with EN while VREF still rings from its wake, and every V*us of VREF error
       reads as residue.
     - B
     - The window is SMP and PASS and OCEN together (pb_smp), and the proportional reset takes
       the time from EN rising to the release.
     - ``oc_null`` at every corner over 40 samples, on the ``track`` bench, which puts a pulse
       and a wake before each sample.
   * - T4
     - The IPCC's charge in the last gap as a ratio to the first divides by nearly zero.
     - B
     - The row compares the IPCC's charge in gap 100 with a tenth of the 16 nC that a 20 %
       mismatch leaves a pulse.
     - ``twin_ipcc_q`` on the model at every corner, both signs. ``make twin`` records the
       charge per gap on transistors.
   * - T5
     - ``oc_gain`` at +20 mV alone carries the null, and a "design value" is no number a row can
       hold.
     - C
     - The gain is taken from +20 mV and -20 mV held through one sample and divided by their
       difference. The row holds the design value, 1.06 nA per mV per cycle, +-30 %.
     - ``oc_gain`` and ``test_track_gain_and_null_known``.

   * - D1
     - RST high asleep fails idd_sleep; EN high on a slow VDD ramp fails vdd_on's 1 nC.
     - A
     - Documents: SMP, RST low while EN low; EN low until VDD in range.
     - None; ``idd_sleep`` and ``vdd_on`` keep within these conditions.
