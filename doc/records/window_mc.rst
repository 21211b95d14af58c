Window over mismatch
====================

Written by ``records/window_mc.py`` (``make mc``) from ``signoff sim records/window_mc.toml window --samples 300 -j 6 --out build/records/window_mc``, started
2026-12-20 23:39 UTC on commit 13c9bfc (the feedback array still interleaved, before it was drawn in blocks in ee960a9) and finished 01:08 UTC.
Each sample is the
sign-off's ``window`` bench (the extracted core, every other block as its schematic) with
the kit's mismatch at that corner's fixed seed. The edges are magnitudes in mV.

This record was written again from the same run's values with ``--reuse``, to name the commit it ran on.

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
     - 47.70
     - 300 of 300
     - 47.72
     - 2.02
     - 41.56
     - 53.39
     - 0
   * - tt
     - lo
     - 42.91
     - 300 of 300
     - 42.88
     - 2.02
     - 37.25
     - 49.23
     - 0
   * - ss_cold
     - hi
     - 49.19
     - 300 of 300
     - 49.21
     - 2.01
     - 43.00
     - 54.81
     - 0
   * - ss_cold
     - lo
     - 43.41
     - 300 of 300
     - 43.39
     - 2.00
     - 37.83
     - 49.79
     - 0
   * - ff_hot
     - hi
     - 45.27
     - 300 of 300
     - 45.29
     - 2.02
     - 39.25
     - 50.98
     - 0
   * - ff_hot
     - lo
     - 41.70
     - 300 of 300
     - 41.68
     - 2.02
     - 36.02
     - 47.89
     - 0

The sigma of an edge lies between 2.00 and 2.02 mV. The IPCC-22V of the dissertation "Design and Implementation of Cause-Based and Consequence-Based Control Circuits for Active Charge Balancing in CMOS Integrated Neural Stimulator" (section 6.2) gave 4.7 mV over a 300-run Monte Carlo.

Its log ends with:

::

   Not a sign-off. Schematic of pb_ls, pb_bias, pb_rel, pb_ota; runs in build/records/window_mc/spec
