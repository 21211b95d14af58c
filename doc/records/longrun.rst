Long runs of the model
======================

Written by ``records/longrun.py`` (``make longrun``, run as ``python3 records/longrun.py --cycles 100000 --monophasic-cycles 1000``), started
2026-12-21 01:12 UTC on commit 1c8d3d0 and finished 01:27 UTC. At each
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
     - 68.46
     - 1
     - 0
     - 47.45
     - 775
   * - tt
     - monophasic
     - 49.70
     - 279
     - 0
     - -49.70
     - 8
   * - ss_cold
     - stepped
     - 69.53
     - 1
     - 0
     - 48.99
     - 769
   * - ss_cold
     - monophasic
     - 50.02
     - 120
     - 0
     - -50.02
     - 8
   * - ff_hot
     - stepped
     - 66.67
     - 1
     - 0
     - 44.94
     - 809
   * - ff_hot
     - monophasic
     - 48.78
     - 901
     - 0
     - -48.78
     - 7

At tt every gap after the first ends within 50.57 mV of zero in the stepped run.
At ss_cold every gap after the first ends within 51.95 mV of zero in the stepped run.
At ff_hot every gap after the first ends within 48.32 mV of zero in the stepped run.

The fitted parameters at each corner:

::

   tt: .model pbmodel padbalancer x0_hi=0.0497134 slope_hi=0.00124015 ispec_hi=7.58594e-06 imax_hi=0.00119151 x0_lo=0.0460719 slope_lo=0.00135061 ispec_lo=1.6482e-05 imax_lo=0.00211622 gain=30.6449 tau_loop=4.99819e-06 i_zero=3.63385e-11 idd_awake=4.47811e-06 idd_asleep=6.5236e-10 t_wake=2.63102e-05
   ss_cold: .model pbmodel padbalancer x0_hi=0.0512724 slope_hi=0.00118575 ispec_hi=8.37178e-06 imax_hi=0.000733522 x0_lo=0.0467519 slope_lo=0.00126278 ispec_lo=2.11489e-05 imax_lo=0.00157404 gain=30.7592 tau_loop=6.19813e-06 i_zero=3.32268e-11 idd_awake=3.72282e-06 idd_asleep=5.05403e-10 t_wake=3.56169e-05
   ff_hot: .model pbmodel padbalancer x0_hi=0.0473702 slope_hi=0.00133926 ispec_hi=7.44714e-06 imax_hi=0.00166309 x0_lo=0.0450034 slope_lo=0.00150275 ispec_lo=1.47795e-05 imax_lo=0.00251413 gain=30.4277 tau_loop=3.75705e-06 i_zero=3.91828e-11 idd_awake=5.9673e-06 idd_asleep=2.80428e-09 t_wake=2.338e-05
