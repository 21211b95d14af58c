Crossings
=========

Each block's shortest bench was run once at the four crossings of the supply, temperature
and passive ranges below, outside CI, by ``make crossings`` on 2026-12-21. Every row
of the specification that the bench feeds is listed with its figure and limit, misses
included. The rows are those of the sign-off configuration, judged as at its corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temp.
     - R and C
     - VDDL
     - What it crosses
   * - ss_0c_5v5
     - ss
     - 5.5 V
     - 0 C
     - high
     - 1.98 V
     - slow and cold at high supply
   * - ff_70c_4v5
     - ff
     - 4.5 V
     - 70 C
     - low
     - 1.62 V
     - fast and hot at low supply
   * - ss_0c_4v5_lowrc
     - ss
     - 4.5 V
     - 0 C
     - low
     - 1.62 V
     - slow transistors, low R and C
   * - ff_70c_5v5_highrc
     - ff
     - 5.5 V
     - 70 C
     - high
     - 1.98 V
     - fast transistors, high R and C

The benches stand for these blocks:

- ``startup``: level shifter and bias start-up
- ``sleep``: every block asleep, 70 C
- ``buf_stb``: reference buffer loop
- ``amp_stb``: amplifier loop, drivers off
- ``loop_stb``: amplifier and driver loop
- ``window``: amplifier and class-B window
- ``leak``: zero-residue current
- ``wake``: release timer and wake-up
- ``track``: the track's integrator, hold and output

ss_0c_5v5
---------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake track --corner ss_0c_5v5 --samples 0 -j 1 --out build/crossings/ss_0c_5v5``

Extracted layout of pb_core; schematic of pb_ls, pb_ls_static, pb_bias, pb_ota, pb_rel, pb_smp, pb_pi, pb_ioc.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 51.922 mV (at least 25, at most 65) at ss_0c_5v5
   * - window_lo
     - met
     - 46.4078 mV (at least 25, at most 65) at ss_0c_5v5
   * - leak
     - met
     - 0.029974 nA (at least -2, at most 2) at ss_0c_5v5
   * - idd_sleep
     - met
     - 1.77007 nA (at most 100) at ss_0c_5v5 temp=70
   * - wake
     - met
     - 37.0409 us (at most 50) at ss_0c_5v5
   * - charge_on
     - met
     - 0.00196269 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_off
     - met
     - 0.000917098 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_on_0p2
     - met
     - 0.00196269 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - charge_off_0p2
     - met
     - 0.000917098 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - buf_pm
     - met
     - 61.1798 deg (at least 45) at ss_0c_5v5
   * - amp_pm
     - met
     - 78.0541 deg (at least 45) at ss_0c_5v5
   * - loop_pm
     - met
     - 73.6163 deg (at least 45) at ss_0c_5v5
   * - startup
     - met
     - 2.95573 us (at most 20) at ss_0c_5v5
   * - release_bbm
     - met
     - 588.164 ns (at least 100) at ss_0c_5v5
   * - oc_gain
     - met
     - 0.780463 nA/mV (at least 0.742, at most 1.378) at ss_0c_5v5
   * - ioc_hold
     - met
     - 0.0599453 nA (at least -1, at most 1) at ss_0c_5v5
   * - idd_sleep_twin
     - met
     - 4.57482 nA (at most 100) at ss_0c_5v5 ocen=1 temp=70
   * - leak_twin
     - met
     - 0.0299741 nA (at least -2, at most 2) at ss_0c_5v5 ocen=1

ff_70c_4v5
----------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake track --corner ff_70c_4v5 --samples 0 -j 1 --out build/crossings/ff_70c_4v5``

Extracted layout of pb_core; schematic of pb_ls, pb_ls_static, pb_bias, pb_ota, pb_rel, pb_smp, pb_pi, pb_ioc.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 42.4207 mV (at least 25, at most 65) at ff_70c_4v5
   * - window_lo
     - met
     - 38.6668 mV (at least 25, at most 65) at ff_70c_4v5
   * - leak
     - met
     - 0.0381343 nA (at least -2, at most 2) at ff_70c_4v5
   * - idd_sleep
     - met
     - 3.44632 nA (at most 100) at ff_70c_4v5 temp=70
   * - wake
     - met
     - 21.5282 us (at most 50) at ff_70c_4v5
   * - charge_on
     - met
     - 0.000885723 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_off
     - met
     - 0.000651564 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_on_0p2
     - met
     - 0.000885723 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - charge_off_0p2
     - met
     - 0.000651564 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - buf_pm
     - met
     - 54.4194 deg (at least 45) at ff_70c_4v5
   * - amp_pm
     - met
     - 75.8731 deg (at least 45) at ff_70c_4v5
   * - loop_pm
     - met
     - 69.1831 deg (at least 45) at ff_70c_4v5
   * - startup
     - met
     - 2.67505 us (at most 20) at ff_70c_4v5
   * - release_bbm
     - met
     - 274.68 ns (at least 100) at ff_70c_4v5
   * - oc_gain
     - missed
     - 1.39779 nA/mV (at least 0.742, at most 1.378) at ff_70c_4v5
   * - ioc_hold
     - met
     - 0.125998 nA (at least -1, at most 1) at ff_70c_4v5
   * - idd_sleep_twin
     - met
     - 5.06233 nA (at most 100) at ff_70c_4v5 ocen=1 temp=70
   * - leak_twin
     - met
     - 0.0380568 nA (at least -2, at most 2) at ff_70c_4v5 ocen=1

ss_0c_4v5_lowrc
---------------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake track --corner ss_0c_4v5_lowrc --samples 0 -j 1 --out build/crossings/ss_0c_4v5_lowrc``

Extracted layout of pb_core; schematic of pb_ls, pb_ls_static, pb_bias, pb_ota, pb_rel, pb_smp, pb_pi, pb_ioc.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 49.1105 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - window_lo
     - met
     - 43.4735 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - leak
     - met
     - 0.0271872 nA (at least -2, at most 2) at ss_0c_4v5_lowrc
   * - idd_sleep
     - met
     - 1.20933 nA (at most 100) at ss_0c_4v5_lowrc temp=70
   * - wake
     - met
     - 21.9335 us (at most 50) at ss_0c_4v5_lowrc
   * - charge_on
     - met
     - 0.00077203 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_off
     - met
     - 0.00082095 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_on_0p2
     - met
     - 0.00077203 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - charge_off_0p2
     - met
     - 0.00082095 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - buf_pm
     - met
     - 54.4026 deg (at least 45) at ss_0c_4v5_lowrc
   * - amp_pm
     - met
     - 74.8359 deg (at least 45) at ss_0c_4v5_lowrc
   * - loop_pm
     - met
     - 69.7493 deg (at least 45) at ss_0c_4v5_lowrc
   * - startup
     - met
     - 2.75435 us (at most 20) at ss_0c_4v5_lowrc
   * - release_bbm
     - met
     - 295.168 ns (at least 100) at ss_0c_4v5_lowrc
   * - oc_gain
     - missed
     - 1.59311 nA/mV (at least 0.742, at most 1.378) at ss_0c_4v5_lowrc
   * - ioc_hold
     - met
     - 0.121272 nA (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - idd_sleep_twin
     - met
     - 2.39649 nA (at most 100) at ss_0c_4v5_lowrc ocen=1 temp=70
   * - leak_twin
     - met
     - 0.0271872 nA (at least -2, at most 2) at ss_0c_4v5_lowrc ocen=1

ff_70c_5v5_highrc
-----------------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake track --corner ff_70c_5v5_highrc --samples 0 -j 1 --out build/crossings/ff_70c_5v5_highrc``

Extracted layout of pb_core; schematic of pb_ls, pb_ls_static, pb_bias, pb_ota, pb_rel, pb_smp, pb_pi, pb_ioc.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 45.2962 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - window_lo
     - met
     - 41.6769 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - leak
     - met
     - 0.037864 nA (at least -2, at most 2) at ff_70c_5v5_highrc
   * - idd_sleep
     - met
     - 5.07448 nA (at most 100) at ff_70c_5v5_highrc temp=70
   * - wake
     - met
     - 35.0992 us (at most 50) at ff_70c_5v5_highrc
   * - charge_on
     - met
     - 0.00189728 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_off
     - met
     - 0.000694013 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_on_0p2
     - met
     - 0.00189728 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - charge_off_0p2
     - met
     - 0.000694013 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - buf_pm
     - met
     - 62.0956 deg (at least 45) at ff_70c_5v5_highrc
   * - amp_pm
     - met
     - 79.0959 deg (at least 45) at ff_70c_5v5_highrc
   * - loop_pm
     - met
     - 73.6429 deg (at least 45) at ff_70c_5v5_highrc
   * - startup
     - met
     - 2.75858 us (at most 20) at ff_70c_5v5_highrc
   * - release_bbm
     - met
     - 509.166 ns (at least 100) at ff_70c_5v5_highrc
   * - oc_gain
     - missed
     - 0.716585 nA/mV (at least 0.742, at most 1.378) at ff_70c_5v5_highrc
   * - ioc_hold
     - met
     - 0.0657377 nA (at least -1, at most 1) at ff_70c_5v5_highrc
   * - idd_sleep_twin
     - met
     - 10.2708 nA (at most 100) at ff_70c_5v5_highrc ocen=1 temp=70
   * - leak_twin
     - met
     - 0.0377864 nA (at least -2, at most 2) at ff_70c_5v5_highrc ocen=1
