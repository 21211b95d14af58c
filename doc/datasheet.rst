padbalancer datasheet
=====================

.. This file is written by doc/datasheet.py from the sign-off run of 2026-12-21 10:54 UTC
   on commit 0698eed (padbalancer verdict OPEN, pb_core verdict PASS, pb_pi verdict PASS).
   Do not edit it by hand.

padbalancer is an inter-pulse charge control (IPCC) macro for an implantable neural
stimulator in SKY130. After every biphasic pulse it pulls the voltage left on the
electrode's double layer (the residue) back inside +-100 mV, in at most 5.2 ms from +-200 mV, with no reference voltage.
An inverting amplifier of gain 31 senses the electrode against a mid-rail reference and
drives the common gate of a complementary source-follower pair on the electrode. A
follower conducts only when the residue exceeds its threshold over the gain plus one, so
the drivers' own thresholds set the window's edges (+47.7 and -42.9 mV at tt) and the current falls away as the residue shrinks. The macro sleeps while EN is low (during the pulse) and wakes 23 to 32 us after EN rises at the three corners, and in at most 40 us over ten mismatch samples at ss_cold.

Every figure below comes from the sign-off run named above. The source column says
whether it was simulated on the Verilog-A model, on the whole macro with the drawn blocks
extracted (pb_core, pb_pi) and the others as schematics, or on one drawn
block alone.

Block diagram
-------------

::

    VDDL --+
    EN ---[pb_ls]-- EN5, EN5B --+-------------+------------------+
                                |             |                  |
                           [pb_bias]--IB-->[pb_vref]--VREF--+  [pb_rel] release timer
                                |          divider, buffer  |     | ENG, PASS, PARK
                                +--IB-----------------------+-----+
                                                            |
                                        [pb_core] amplifier, clamp, MN and MP --> E

    OCEN, SMP, RST --[pb_ls_static, pb_ls]--> twin track: [pb_smp] window and sample switch,
                     [pb_pi] integrator and held proportional term, [pb_ioc] --> IOC

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - VDD
     - supply, 4.5 to 5.5 V
   * - VDDL
     - logic supply of the logic inputs, 1.62 to 1.98 V, asleep and the track off when missing
   * - VSS
     - ground
   * - EN
     - high (VDDL) in the gap between pulses, low during the pulse
   * - E
     - working electrode, 0 to VDD
   * - OCEN
     - twin-track mode, static; low leaves the track unpowered and IOC at zero
   * - SMP
     - the track's sample request, high for the first 300 us of each gap, and low while EN is low
   * - RST
     - while high, the track's integrator returns to zero correction; high only while EN is high
   * - IOC
     - correction into the stimulator's cathodic DAC bias, positive out of the pin, pin at 0.3 to 1.5 V

SMP and RST must be low whenever EN is low. Held high while the macro sleeps, RST makes the
sleep supply current fail its limit, and SMP uses the same level shifter.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 4.5 to 5.5 V (5.0 V typical)
   * - VDDL
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - electrode
     - 2 kOhm in series with 2.2 uF (4.4 ms), return at VDD/2
   * - stimulus
     - biphasic, 100 us a phase, 0.8 mA, 100 Hz

The corners are tt (5.0 V, 27 C), ss_cold (4.5 V, 0 C, high R and C, VDDL 1.62 V) and
ff_hot (5.5 V, 70 C, low R and C, VDDL 1.98 V).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners, the row's mismatch samples and its
swept parameters (the starting residue, for example). The typical value is the tt corner
without mismatch, the first of its sweep. An open verdict is on the project's pending list
with its reason.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 18 12 15

   * - row
     - min
     - typ (tt)
     - max
     - limit
     - verdict
     - source
   * - residue_tt
     - -63.99
     - 68.74
     - 68.74
     - -100 to 100 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - settle
     - 4.783
     - 5.154
     - 5.238
     - at most 8 ms
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - settle_6ms (stretch)
     - 4.783
     - 5.154
     - 5.238
     - at most 6 ms
     - met
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_hi
     - 45.22
     - 47.66
     - 49.14
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_lo
     - 41.71
     - 42.91
     - 43.41
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_hi_mc (120 samples)
     - 40.6
     -
     - 53.53
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_lo_mc (120 samples)
     - 37.35
     -
     - 48.14
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - leak
     - 0.03605
     -
     - 0.03605
     - -2 to 2 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_active
     - 6.205
     - 6.205
     - 6.205
     - at most 8 uA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_sleep
     - 1.293
     - 2.219
     - 5.183
     - at most 100 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - wake
     - 22.62
     - 28.5
     - 32.46
     - at most 50 us
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - charge_on
     - 0.001422
     - 0.001524
     - 0.001524
     - -1 to 1 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - charge_off
     - 0.0006267
     - 0.000805
     - 0.0009247
     - -1 to 1 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - charge_on_0p2 (stretch)
     - 0.001422
     - 0.001524
     - 0.001524
     - -0.2 to 0.2 nC
     - met
     - extracted pb_core, pb_pi, other blocks schematic
   * - charge_off_0p2 (stretch)
     - 0.0006267
     - 0.000805
     - 0.0009247
     - -0.2 to 0.2 nC
     - met
     - extracted pb_core, pb_pi, other blocks schematic
   * - buf_pm
     - 56.36
     - 57.1
     - 58.95
     - at least 45 deg
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - amp_pm
     - 75.94
     - 76.95
     - 77.83
     - at least 45 deg
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - loop_pm
     - 70.98
     - 71.36
     - 72.29
     - at least 45 deg
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - startup
     - 2.437
     - 2.828
     - 3.146
     - at most 20 us
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - model_err
     - 0.01424
     - 0.07198
     - 0.1169
     - -5 to 5 mV
     - pass
     - model against extracted pb_core, pb_pi, other blocks schematic
   * - longrun
     - 66.62
     - 68.4
     - 69.48
     - at most 100 mV
     - pass
     - model
   * - vddl_loss
     - 1.252
     - 1.951
     - 4.048
     - at most 100 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - vdd_ramp
     - 1.333
     - 2.035
     - 4.143
     - at most 100 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - vdd_on
     - -0.3926
     - -0.001162
     - 0.7648
     - -1 to 1 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - vdd_on_ff_4v5
     - 1.005
     -
     - 1.005
     - -1 to 1 nC
     - open
     - extracted pb_core, pb_pi, other blocks schematic
   * - vdd_dip
     - 0.04466
     - 0.08099
     - 0.08099
     - -1 to 1 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - release_bbm
     - 305.1
     - 416.7
     - 501.8
     - at least 100 ns
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - wake_mc_ff_4v5 (10 samples)
     - 16.2
     -
     - 23.59
     - at most 50 us
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - charge_on_mc_ff_4v5 (10 samples)
     - 0.0008261
     -
     - 0.001189
     - -1 to 1 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - settle_en_toggle
     - 5
     - 5.378
     - 5.47
     - at most 8 ms
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_hi_mc_5v5 (40 samples)
     - 47.31
     -
     - 56.35
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - window_lo_mc_4v5 (40 samples)
     - 34.34
     -
     - 43.38
     - 25 to 65 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - wake_mc (10 samples)
     - 31.62
     -
     - 40.46
     - at most 50 us
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - leak_mc (40 samples)
     - -0.8521
     -
     - 0.8224
     - -2 to 2 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - oc_gain
     - 0.663
     - 0.9572
     - 1.502
     - 0.742 to 1.378 nA/mV
     - open
     - extracted pb_core, pb_pi, other blocks schematic
   * - oc_gain_typical
     - 0.9572
     - 0.9572
     - 0.9572
     - 0.742 to 1.378 nA/mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - oc_null (120 samples)
     - -6.885
     -
     - 4.696
     - -10 to 10 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - ioc_fs
     - 46.46
     - 60.43
     - 85.79
     - at least 40 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - ioc_hold
     - 0.0538
     - 0.08527
     - 0.1723
     - -1 to 1 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - q_smp
     - 9.439e-07
     - 1.088e-06
     - 1.241e-06
     - -0.2 to 0.2 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - q_smp_fall
     - 4.226e-07
     - 6.107e-07
     - 8.015e-07
     - -0.2 to 0.2 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_active_twin
     - 6.668
     - 6.668
     - 6.668
     - at most 8 uA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_sleep_twin
     - 3.016
     - 4.353
     - 10.55
     - at most 100 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - leak_twin
     - 0.03055
     - 0.03326
     - 0.03597
     - -2 to 2 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - settle_twin
     - 4.783
     - 5.154
     - 5.238
     - at most 8 ms
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - twin_end
     - -2.548
     - -2.357
     - -0.1482
     - -20 to 20 mV
     - pass
     - model
   * - twin_ipcc_q
     - 0.0002991
     - 0.0003257
     - 0.0003532
     - at most 1.6 nC
     - pass
     - model
   * - twin_err
     - -1.448
     - -1.285
     - -0.1819
     - -5 to 5 mV
     - pass
     - model against extracted pb_core, pb_pi, other blocks schematic
   * - core_pm
     - 69.85
     - 74.04
     - 77.7
     - at least 45 deg
     - pass
     - extracted pb_core alone
   * - pi_window_gain
     - 25.62
     - 27.31
     - 28.46
     - 20.5 to 38.1 V/V
     - pass
     - extracted pb_pi alone

The window over 300 fixed-seed mismatch samples at each corner (``make mc``) is recorded in ``doc/records/window_mc.rst``.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - how
   * - pb_core
     - 45,247
     - drawn, LVS area of ``build/gds/pb_core.gds``
   * - pb_pi
     - 13,263
     - drawn, LVS area of ``build/gds/pb_pi.gds``
   * - pb_ls
     - 856
     - estimate: devices' area times 3, 3 instances
   * - pb_ls_static
     - 237
     - estimate: devices' area times 3
   * - pb_bias
     - 2,037
     - estimate: devices' area times 3
   * - pb_vref
     - 10,958
     - estimate: devices' area times 3
   * - pb_ota
     - 6,522
     - estimate: devices' area times 3
   * - pb_rel
     - 5,365
     - estimate: devices' area times 3
   * - pb_smp
     - 77
     - estimate: devices' area times 3
   * - pb_ioc
     - 81,628
     - estimate: devices' area times 3
   * - macro
     - 166,188
     - sum, an estimate until every block is drawn

.. image:: pb_core_layout.png
   :alt: pb_core layout

.. image:: pb_pi_layout.png
   :alt: pb_pi layout

Curves
------

Electrode current against the residue seen at the pin, awake, at the three corners. Each
side is the ``window`` bench's triangular sweep with its two passes combined, which
cancels the loop's lag behind the ramp. The dotted line is the 1 uA that defines an edge.

.. image:: datasheet_window.png

One cycle at tt from +200 mV and from -200 mV (``gap`` bench): the pulse, then the gap.

.. image:: datasheet_cycle.png

Wake-up at tt (``wake`` bench): a balanced pulse asleep, EN rises at 220 us, the clamp
opens and VO settles, PASS releases the drivers, and EN falls again at 720 us. The
macro's current into the electrode shows short spikes at the edges, whose charge the rows
charge_on and charge_off hold.

.. image:: datasheet_wake.png

The model's 1000-cycle run at tt (``model`` bench): from +200 mV, the cathodic phase at
0.88 mA and 0.72 mA in turn every 100 cycles. The 100,000-cycle runs are recorded in
``doc/records/longrun.rst``.

.. image:: datasheet_longrun.png

Twin track
----------

The IPCC removes each pulse's consequence, not its cause. With OCEN high the twin track
samples the residue at E for the first 300 us of each gap (SMP, from the moment the
drivers are released), integrates it, and returns a current IOC that the stimulator adds
to its cathodic DAC's bias, so a steady imbalance between the phases is corrected until
the gaps end near zero residue and the IPCC idles. A positive residue means the cathodic
phase was too weak, and IOC then flows out of the pin. The stimulator in the benches
scales its cathodic amplitude by 1 + IOC/110 nA.

.. list-table::
   :header-rows: 1

   * - mode
     - pins
     - behaviour
   * - IPCC alone
     - OCEN low
     - the track unpowered, IOC zero; every other row of this datasheet holds
   * - twin track
     - OCEN high, SMP high for the gap's first 300 us
     - sample, integral and held proportional terms, IOC held through the pulse
   * - reset
     - RST high (OCEN high)
     - the integral and proportional terms return to zero correction

Per cycle k, with r the residue sampled and m the stimulator's own imbalance in volts a
pulse on the double layer, the loop is

::

    r(k+1) = r(k) + m - Ki (r(1) + ... + r(k)) - Kp r(k)

with Ki = G2 (Gm/C_int) t_s (0.8 mA 100 us / 110 nA) / Cdl and Kp = (C_int/C_p) Ki, both
on 2.2 uF. The behavioural model is fitted at each corner from the transistor benches of
the track's rows (``model`` bench), and gives:

.. list-table::
   :header-rows: 1

   * - corner
     - Ki
     - Kp
     - largest pole
     - G2 (nS)
     - C_int/C_p
     - null (mV)
     - t_s (us)
   * - tt
     - 0.0464
     - 0.281
     - 0.848
     - 42.2
     - 6.05
     - -0.49
     - 272
   * - ss_cold
     - 0.0320
     - 0.194
     - 0.898
     - 38.3
     - 6.06
     - -0.55
     - 268
   * - ff_hot
     - 0.0738
     - 0.446
     - 0.744
     - 47.9
     - 6.05
     - -0.73
     - 277

The null is the residue at which IOC does not move over a cycle of the track bench. The
gain's spread over the corners is open (row oc_gain): every bias current of the track goes
as 1/R, so Ki and Kp go as 1/(R^2 C).

From the integrator's reset, with the cathodic phase 20 % strong (solid) and 20 % weak
(dashed), on the model at the three corners, and the transistor record of ``make twin``
at tt (dots, ``doc/records/twin.rst``):

.. image:: datasheet_twin.png

The track's rows, with their source:

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 18 12 15

   * - row
     - min
     - typ (tt)
     - max
     - limit
     - verdict
     - source
   * - oc_gain
     - 0.663
     - 0.9572
     - 1.502
     - 0.742 to 1.378 nA/mV
     - open
     - extracted pb_core, pb_pi, other blocks schematic
   * - oc_gain_typical
     - 0.9572
     - 0.9572
     - 0.9572
     - 0.742 to 1.378 nA/mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - oc_null (120 samples)
     - -6.885
     -
     - 4.696
     - -10 to 10 mV
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - ioc_fs
     - 46.46
     - 60.43
     - 85.79
     - at least 40 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - ioc_hold
     - 0.0538
     - 0.08527
     - 0.1723
     - -1 to 1 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - q_smp
     - 9.439e-07
     - 1.088e-06
     - 1.241e-06
     - -0.2 to 0.2 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - q_smp_fall
     - 4.226e-07
     - 6.107e-07
     - 8.015e-07
     - -0.2 to 0.2 nC
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_active_twin
     - 6.668
     - 6.668
     - 6.668
     - at most 8 uA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - idd_sleep_twin
     - 3.016
     - 4.353
     - 10.55
     - at most 100 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - leak_twin
     - 0.03055
     - 0.03326
     - 0.03597
     - -2 to 2 nA
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - settle_twin
     - 4.783
     - 5.154
     - 5.238
     - at most 8 ms
     - pass
     - extracted pb_core, pb_pi, other blocks schematic
   * - twin_end
     - -2.548
     - -2.357
     - -0.1482
     - -20 to 20 mV
     - pass
     - model
   * - twin_ipcc_q
     - 0.0002991
     - 0.0003257
     - 0.0003532
     - at most 1.6 nC
     - pass
     - model
   * - twin_err
     - -1.448
     - -1.285
     - -0.1819
     - -5 to 5 mV
     - pass
     - model against extracted pb_core, pb_pi, other blocks schematic
   * - pi_window_gain
     - 25.62
     - 27.31
     - 28.46
     - 20.5 to 38.1 V/V
     - pass
     - extracted pb_pi alone

A thousand cycles with the cathodic factor stepping at random between 0.7 and 1.3, on
electrodes of 1.1, 2.2 and 4.4 uF, are recorded in ``doc/records/twinrun.rst``.

Application notes
-----------------

Residue and the electrode's time constant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Outside the window the drivers carry whatever current the electrode's series resistance
lets through, so the residue decays roughly as exp(-t/(Rs Cdl)) towards the edge, and then
slows down as the drivers enter weak inversion. The time to stay within 100 mV therefore
grows with the starting residue and in proportion to Rs Cdl. The figures below come from
the model fitted at tt in this run (source: model), with EN high from 210 us after one
balanced pulse.

.. list-table::
   :header-rows: 1

   * - starting residue (mV)
     - time to stay within 100 mV (ms)
   * - +150
     - 3.28
   * - +200
     - 5.16
   * - +300
     - 7.51
   * - +500
     - 10.19
   * - -150
     - 3.04
   * - -200
     - 4.84
   * - -300
     - 7.11
   * - -500
     - 9.73

.. list-table::
   :header-rows: 1

   * - Rs
     - Cdl
     - Rs Cdl (ms)
     - time from +200 mV to stay within 100 mV (ms)
   * - 1kOhm
     - 2.2uF
     - 2.2
     - 2.67
   * - 2kOhm
     - 1uF
     - 2.0
     - 2.36
   * - 2kOhm
     - 2.2uF
     - 4.4
     - 5.16
   * - 2kOhm
     - 4.7uF
     - 9.4
     - 11.00
   * - 5kOhm
     - 2.2uF
     - 11.0
     - 12.48
   * - 2kOhm
     - 10uF
     - 20.0
     - 23.38

The settling must fit the 9.79 ms gap. With the specified electrode (4.4 ms) it takes 5.16 ms from 200 mV, 1.17 times Rs Cdl, so from 200 mV an electrode up to about 8.3 ms of Rs Cdl settles within one gap (of the runs above, those of 2.2, 2.0, 4.4 ms). With a slower electrode a residue of 200 mV is still above 100 mV when the next pulse comes, and it takes more than one gap to come inside.

EN toggling in the gap
~~~~~~~~~~~~~~~~~~~~~

When EN falls, the pass switches open, the drivers' gates are parked at the rails within a
microsecond and the electrode is left alone; when EN rises again the macro goes through a
full wake-up before the drivers are released. Removal simply pauses for the low time plus
the wake-up. The ``en_toggle`` bench drops EN from 2.0 to 2.2 ms of the gap, from +-200 mV:
it settles within 5.00 to 5.47 ms over the corners (transistors), against 4.78 to 5.24 ms without the toggle.

VDDL missing
~~~~~~~~~~~~

The level shifter's outputs default to sleep when VDDL is absent, so the macro parks its
drivers and draws only leakage whatever EN does. The ``vddl_loss`` bench collapses VDDL and
EN while the macro is awake and reads 1.25 to 4.05 nA from VDD afterwards at 70 C (transistors).

Power-up
~~~~~~~~

The rows vdd_on and vdd_on_ff_4v5 ramp VDD from 0 in 10 us to 1 ms with EN already high.
With EN high on a slower ramp the charge into the electrode grows with the ramp time and
fails their 1 nC on a 10 ms ramp, so hold EN low until VDD is within its range.

