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
     - 51.9487 mV (at least 25, at most 65) at ss_0c_5v5
   * - window_lo
     - met
     - 46.3896 mV (at least 25, at most 65) at ss_0c_5v5
   * - leak
     - met
     - 0.032499 nA (at least -2, at most 2) at ss_0c_5v5
   * - idd_sleep
     - met
     - 0.994965 nA (at most 100) at ss_0c_5v5 temp=70
   * - wake
     - met
     - 37.3234 us (at most 50) at ss_0c_5v5
   * - charge_on
     - met
     - 0.00136084 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_off
     - met
     - 0.000957512 nC (at least -1, at most 1) at ss_0c_5v5
   * - charge_on_0p2
     - met
     - 0.00136084 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - charge_off_0p2
     - met
     - 0.000957512 nC (at least -0.2, at most 0.2) at ss_0c_5v5
   * - buf_pm
     - met
     - 65.0936 deg (at least 45) at ss_0c_5v5
   * - amp_pm
     - met
     - 84.2907 deg (at least 45) at ss_0c_5v5
   * - loop_pm
     - met
     - 65.9528 deg (at least 45) at ss_0c_5v5
   * - startup
     - met
     - 2.26592 us (at most 20) at ss_0c_5v5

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
     - 42.4516 mV (at least 25, at most 65) at ff_70c_4v5
   * - window_lo
     - met
     - 38.6445 mV (at least 25, at most 65) at ff_70c_4v5
   * - leak
     - met
     - 0.0417511 nA (at least -2, at most 2) at ff_70c_4v5
   * - idd_sleep
     - met
     - 1.51186 nA (at most 100) at ff_70c_4v5 temp=70
   * - wake
     - met
     - 15.9317 us (at most 50) at ff_70c_4v5
   * - charge_on
     - met
     - 0.000135635 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_off
     - met
     - 0.000731026 nC (at least -1, at most 1) at ff_70c_4v5
   * - charge_on_0p2
     - met
     - 0.000135635 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - charge_off_0p2
     - met
     - 0.000731026 nC (at least -0.2, at most 0.2) at ff_70c_4v5
   * - buf_pm
     - met
     - 59.6109 deg (at least 45) at ff_70c_4v5
   * - amp_pm
     - met
     - 82.1734 deg (at least 45) at ff_70c_4v5
   * - loop_pm
     - met
     - 63.3455 deg (at least 45) at ff_70c_4v5
   * - startup
     - met
     - 2.05757 us (at most 20) at ff_70c_4v5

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
     - 49.1343 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - window_lo
     - met
     - 43.4594 mV (at least 25, at most 65) at ss_0c_4v5_lowrc
   * - leak
     - met
     - 0.0299074 nA (at least -2, at most 2) at ss_0c_4v5_lowrc
   * - idd_sleep
     - met
     - 0.66324 nA (at most 100) at ss_0c_4v5_lowrc temp=70
   * - wake
     - met
     - 25.7539 us (at most 50) at ss_0c_4v5_lowrc
   * - charge_on
     - met
     - 5.22426e-05 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_off
     - met
     - 0.000851871 nC (at least -1, at most 1) at ss_0c_4v5_lowrc
   * - charge_on_0p2
     - met
     - 5.22426e-05 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - charge_off_0p2
     - met
     - 0.000851871 nC (at least -0.2, at most 0.2) at ss_0c_4v5_lowrc
   * - buf_pm
     - met
     - 59.3715 deg (at least 45) at ss_0c_4v5_lowrc
   * - amp_pm
     - met
     - 81.9838 deg (at least 45) at ss_0c_4v5_lowrc
   * - loop_pm
     - met
     - 63.4087 deg (at least 45) at ss_0c_4v5_lowrc
   * - startup
     - met
     - 2.09769 us (at most 20) at ss_0c_4v5_lowrc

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
     - 45.3318 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - window_lo
     - met
     - 41.6506 mV (at least 25, at most 65) at ff_70c_5v5_highrc
   * - leak
     - met
     - 0.0410611 nA (at least -2, at most 2) at ff_70c_5v5_highrc
   * - idd_sleep
     - met
     - 2.24373 nA (at most 100) at ff_70c_5v5_highrc temp=70
   * - wake
     - met
     - 28.717 us (at most 50) at ff_70c_5v5_highrc
   * - charge_on
     - met
     - 0.00155491 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_off
     - met
     - 0.000806593 nC (at least -1, at most 1) at ff_70c_5v5_highrc
   * - charge_on_0p2
     - met
     - 0.00155491 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - charge_off_0p2
     - met
     - 0.000806593 nC (at least -0.2, at most 0.2) at ff_70c_5v5_highrc
   * - buf_pm
     - met
     - 66.2713 deg (at least 45) at ff_70c_5v5_highrc
   * - amp_pm
     - met
     - 83.6181 deg (at least 45) at ff_70c_5v5_highrc
   * - loop_pm
     - met
     - 66.2086 deg (at least 45) at ff_70c_5v5_highrc
   * - startup
     - met
     - 2.06389 us (at most 20) at ff_70c_5v5_highrc
