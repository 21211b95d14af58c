Crossings
=========

Each block's shortest bench was run once at the four crossings of the supply, temperature
and passive ranges below, outside CI, by ``make crossings`` on 2026-12-20. Every row
of the specification that the bench feeds is listed with its figure and limit, misses
included. The rows are the locked ones, judged as at the sign-off corners.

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

ss_0c_5v5
---------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake --corner ss_0c_5v5 --samples 0 -j 1 --out build/crossings/ss_0c_5v5``

Extracted layout of pb_core; schematic of pb_ls, pb_bias, pb_rel, pb_ota.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 51.9362 mV (at least 25, at most 65) at ss_0c_5v5
   * - window_lo
     - met
     - 46.4007 mV (at least 25, at most 65) at ss_0c_5v5
   * - leak
     - met
     - 0.030806 nA (at least -2, at most 2) at ss_0c_5v5
   * - idd_sleep
     - met
     - 1.01693 nA (at most 100) at ss_0c_5v5 temp=70
   * - wake
     - met
     - 37.333 us (at most 50) at ss_0c_5v5
   * - charge_on
     - met
     - 0.00227009 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_off
     - met
     - -0.0151406 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_on_0p2
     - met
     - 0.00227009 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - charge_off_0p2
     - met
     - -0.0151406 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - buf_pm
     - met
     - 67.1264 deg (at least 45) at ss_0c_5v5
   * - amp_pm
     - met
     - 84.4773 deg (at least 45) at ss_0c_5v5
   * - loop_pm
     - met
     - 67.1673 deg (at least 45) at ss_0c_5v5
   * - startup
     - met
     - 2.27207 us (at most 20) at ss_0c_5v5

ff_70c_4v5
----------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake --corner ff_70c_4v5 --samples 0 -j 1 --out build/crossings/ff_70c_4v5``

Extracted layout of pb_core; schematic of pb_ls, pb_bias, pb_rel, pb_ota.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 42.4269 mV (at least 25, at most 65) at ff_70c_4v5
   * - window_lo
     - met
     - 38.668 mV (at least 25, at most 65) at ff_70c_4v5
   * - leak
     - met
     - 0.0375607 nA (at least -2, at most 2) at ff_70c_4v5
   * - idd_sleep
     - met
     - 1.53312 nA (at most 100) at ff_70c_4v5 temp=70
   * - wake
     - met
     - 15.9434 us (at most 50) at ff_70c_4v5
   * - charge_on
     - met
     - 0.000853502 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_off
     - met
     - -0.0192049 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_on_0p2
     - met
     - 0.000853502 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - charge_off_0p2
     - met
     - -0.0192049 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - buf_pm
     - met
     - 63.501 deg (at least 45) at ff_70c_4v5
   * - amp_pm
     - met
     - 82.7184 deg (at least 45) at ff_70c_4v5
   * - loop_pm
     - met
     - 65.1719 deg (at least 45) at ff_70c_4v5
   * - startup
     - met
     - 2.04876 us (at most 20) at ff_70c_4v5

ss_0c_4v5_lowrc
---------------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake --corner ss_0c_4v5_lowrc --samples 0 -j 1 --out build/crossings/ss_0c_4v5_lowrc``

Extracted layout of pb_core; schematic of pb_ls, pb_bias, pb_rel, pb_ota.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 49.1272 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - window_lo
     - met
     - 43.4674 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - leak
     - met
     - 0.0286378 nA (at least -2, at most 2) at ss_0c_4v5_lowrc
   * - idd_sleep
     - met
     - 0.680413 nA (at most 100) at ss_0c_4v5_lowrc temp=70
   * - wake
     - met
     - 25.9101 us (at most 50) at ss_0c_4v5_lowrc
   * - charge_on
     - met
     - 0.00143757 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_off
     - met
     - -0.0186703 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_on_0p2
     - met
     - 0.00143757 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - charge_off_0p2
     - met
     - -0.0186703 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - buf_pm
     - met
     - 60.8285 deg (at least 45) at ss_0c_4v5_lowrc
   * - amp_pm
     - met
     - 82.3874 deg (at least 45) at ss_0c_4v5_lowrc
   * - loop_pm
     - met
     - 64.5802 deg (at least 45) at ss_0c_4v5_lowrc
   * - startup
     - met
     - 2.09761 us (at most 20) at ss_0c_4v5_lowrc

ff_70c_5v5_highrc
-----------------

Command: ``signoff sim build/crossings/crossings.toml startup sleep buf_stb amp_stb loop_stb window leak wake --corner ff_70c_5v5_highrc --samples 0 -j 1 --out build/crossings/ff_70c_5v5_highrc``

Extracted layout of pb_core; schematic of pb_ls, pb_bias, pb_rel, pb_ota.

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Figure and limit
   * - window_hi
     - met
     - 45.2884 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - window_lo
     - met
     - 41.6917 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - leak
     - met
     - 0.0357287 nA (at least -2, at most 2) at ff_70c_5v5_highrc
   * - idd_sleep
     - met
     - 2.2734 nA (at most 100) at ff_70c_5v5_highrc temp=70
   * - wake
     - met
     - 28.6498 us (at most 50) at ff_70c_5v5_highrc
   * - charge_on
     - met
     - 0.0015397 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_off
     - met
     - -0.0169005 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_on_0p2
     - met
     - 0.0015397 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - charge_off_0p2
     - met
     - -0.0169005 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - buf_pm
     - met
     - 71.3544 deg (at least 45) at ff_70c_5v5_highrc
   * - amp_pm
     - met
     - 84.0163 deg (at least 45) at ff_70c_5v5_highrc
   * - loop_pm
     - met
     - 68.1841 deg (at least 45) at ff_70c_5v5_highrc
   * - startup
     - met
     - 2.06848 us (at most 20) at ff_70c_5v5_highrc
