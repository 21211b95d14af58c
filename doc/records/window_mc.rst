Window over mismatch
====================

Written by ``records/window_mc.py`` (``make mc``) from ``signoff sim records/window_mc.toml window --samples 300 -j 4 --out build/records/window_mc``, started
2026-12-21 09:16 UTC on commit 3768310 and finished 10:24 UTC.
Each sample is the
sign-off's ``window`` bench (pb_core, pb_pi extracted, every other block as its schematic) with
the kit's mismatch at that corner's fixed seed. The edges are magnitudes in mV.

This record was written again from the same run's values with ``--reuse``, without simulating again.

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - nominal
     - samples
     - mean
     - sigma
     - min
     - max
     - outside 25 to 65 mV
   * - tt
     - hi
     - 47.66
     - 300 of 300
     - 47.69
     - 1.96
     - 42.86
     - 52.88
     - 0
   * - tt
     - lo
     - 42.91
     - 300 of 300
     - 42.89
     - 1.98
     - 37.85
     - 47.76
     - 0
   * - ss_cold
     - hi
     - 49.14
     - 300 of 300
     - 49.24
     - 1.95
     - 44.47
     - 54.38
     - 0
   * - ss_cold
     - lo
     - 43.41
     - 300 of 300
     - 43.34
     - 1.96
     - 38.36
     - 48.14
     - 0
   * - ff_hot
     - hi
     - 45.22
     - 300 of 300
     - 45.25
     - 1.98
     - 40.32
     - 50.44
     - 0
   * - ff_hot
     - lo
     - 41.71
     - 300 of 300
     - 41.70
     - 2.00
     - 36.67
     - 46.69
     - 0

The sigma of an edge lies between 1.95 and 2.00 mV. The IPCC-22V of the dissertation "Design and Implementation of Cause-Based and Consequence-Based Control Circuits for Active Charge Balancing in CMOS Integrated Neural Stimulator" (section 6.2) gave 4.7 mV over a 300-run Monte Carlo.

Its log ends with:

::

   Not a sign-off. Schematic of pb_ls, pb_bias, pb_rel, pb_ls_static, pb_smp and 2 more; runs in build/records/window_mc/spec
