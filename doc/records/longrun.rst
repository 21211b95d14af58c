Long runs of the model
======================

Written by ``records/longrun.py`` (``make longrun``, run as ``python3 records/longrun.py --cycles 100000 --monophasic-cycles 1000``), started
2026-12-21 02:07 UTC on commit 71fb62b and finished 02:37 UTC. At each
corner the model
is first fitted by the sign-off's ``model`` bench (``signoff sim signoff/padbalancer.toml
model --corner CORNER``), then run on the long-run deck ``benches/longrun.sp``. The residue
is read at the end of every gap, that is at every multiple of the 10 ms period.

The stepped run starts from +200 mV and lasts 100,000 cycles, with the anodic phase at
0.8 mA and the cathodic phase at 0.88 mA and 0.72 mA in turn for 100 cycles each. The
monophasic run starts from 0 mV and lasts 1,000 cycles of a 0.8 mA
cathodic phase with no anodic phase, so the macro alone must remove 80 nC every gap.

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - largest abs. residue at a gap's end (mV)
     - at cycle
     - gaps ending outside 100 mV
     - residue at the last gap's end (mV)
     - run time (s)
   * - tt
     - stepped
     - 68.40
     - 1
     - 0
     - 47.41
     - 1612
   * - tt
     - monophasic
     - 49.66
     - 30
     - 0
     - -49.66
     - 9
   * - ss_cold
     - stepped
     - 69.49
     - 1
     - 0
     - 48.93
     - 1585
   * - ss_cold
     - monophasic
     - 50.00
     - 211
     - 0
     - -50.00
     - 8
   * - ff_hot
     - stepped
     - 66.62
     - 1
     - 0
     - 44.91
     - 1637
   * - ff_hot
     - monophasic
     - 48.76
     - 901
     - 0
     - -48.76
     - 8

At tt every gap after the first ends within 50.51 mV of zero in the stepped run.
At ss_cold every gap after the first ends within 51.88 mV of zero in the stepped run.
At ff_hot every gap after the first ends within 48.27 mV of zero in the stepped run.

The fitted parameters at each corner:

::

   tt: .model pbmodel padbalancer x0_hi=0.0494937 slope_hi=0.00121323 ispec_hi=6.97323e-06 imax_hi=0.00120401 x0_lo=0.0456823 slope_lo=0.00130607 ispec_lo=1.37181e-05 imax_lo=0.00212033 gain=30.1312 tau_loop=3.04855e-06 i_zero=3.32679e-11 idd_awake=6.14421e-06 idd_asleep=6.7759e-10 t_wake=2.87796e-05
   ss_cold: .model pbmodel padbalancer x0_hi=0.0508361 slope_hi=0.00114162 ispec_hi=6.76098e-06 imax_hi=0.000745086 x0_lo=0.0461181 slope_lo=0.00120991 ispec_lo=1.48649e-05 imax_lo=0.00158327 gain=30.3164 tau_loop=3.66925e-06 i_zero=3.05524e-11 idd_awake=5.11858e-06 idd_asleep=5.27915e-10 t_wake=3.51486e-05
   ff_hot: .model pbmodel padbalancer x0_hi=0.0472701 slope_hi=0.00132713 ispec_hi=7.23481e-06 imax_hi=0.00167528 x0_lo=0.0448536 slope_lo=0.00148612 ispec_lo=1.38504e-05 imax_lo=0.00251272 gain=29.8012 tau_loop=2.36483e-06 i_zero=3.60886e-11 idd_awake=8.19887e-06 idd_asleep=2.83353e-09 t_wake=2.18731e-05
