Twin track over 1,000 cycles of random steps
============================================

Written by ``records/twinrun.py`` (``make twinrun``, run as ``python3 records/twinrun.py --cycles 1000``), started
2026-12-21 10:05 UTC on commit 2645ac8 and finished 10:14 UTC.

At each corner the behavioural model is first fitted by the sign-off's ``model`` bench
in twin-track mode (``signoff sim signoff/padbalancer.toml model --corner CORNER --at
cath=1.2``), which fits the IPCC and the track from the transistors. The fitted model
then runs 1,000 cycles of ``benches/twinrun.sp`` from the integrator's reset and
zero residue, on electrodes of 1.1, 2.2 and 4.4 uF, each behind 2 kOhm. Timing and
stimulator are those of the twin bench, with the anodic phase at 0.8 mA and the
cathodic phase scaled by a factor and by 1 + IOC/110 nA. Every
50 cycles the factor steps to a new value drawn uniformly from
0.7 to 1.3 with seed 1. The sequence is the same at every corner and electrode,
and each change falls in the middle of a gap.

Every fit simulated the macro with pb_core and pb_pi extracted from the layout, every other block as its schematic.

Residue and IOC are read 1 us before EN falls, at the end of every gap. The settled
residue is the worst over cycles 30 to 50 after each step, and the start from
reset counts as the first step. A step is out of range when IOC comes within
2 % of the model's fitted full scale (``ioc_src`` or ``ioc_snk`` in its card)
at any cycle of the step, or when its settled residue lies outside
+-20 mV. The fitted full scale is the limit that the model's output clip
approaches, set so that the model reproduces the transistors' full-scale bench with
V_int and VP preset 2 V from VREF. That bench read the currents in the column beside it.

.. list-table::
   :header-rows: 1

   * - corner
     - electrode (uF)
     - worst residue (mV, at cycle)
     - worst settled residue (mV, at cycle)
     - IOC used (nA)
     - fitted full scale (nA)
     - full-scale bench (nA)
     - steps out of range
   * - tt
     - 1.1
     - 44.82 (104)
     - -2.61 (530)
     - -29.5 to 52.5
     - +64.7, -68.5
     - +60.1, -62.6
     - none
   * - tt
     - 2.2
     - -42.86 (504)
     - -7.83 (480)
     - -33.9 to 54.8
     - +64.7, -68.5
     - +60.1, -62.6
     - none
   * - tt
     - 4.4
     - -41.50 (506)
     - -10.70 (494)
     - -38.3 to 57.0
     - +64.7, -68.5
     - +60.1, -62.6
     - none
   * - ss_cold
     - 1.1
     - 48.05 (104)
     - -21.51 (500)
     - -29.0 to 47.7
     - +48.4, -50.9
     - +46.6, -48.7
     - 10 (0.717: IOC 47.7 nA at full scale, settled residue -21.5 mV)
   * - ss_cold
     - 2.2
     - 48.07 (107)
     - -43.92 (530)
     - -32.7 to 48.2
     - +48.4, -50.9
     - +46.6, -48.7
     - 10 (0.717: IOC 48.2 nA at full scale, settled residue 30.5 mV); 11 (1.152: IOC 48.1 nA at full scale, settled residue -43.9 mV)
   * - ss_cold
     - 4.4
     - -51.13 (511)
     - -46.27 (530)
     - -38.1 to 48.2
     - +48.4, -50.9
     - +46.6, -48.7
     - 10 (0.717: IOC 48.2 nA at full scale, settled residue 31.5 mV); 11 (1.152: IOC 48.2 nA at full scale, settled residue -46.3 mV)
   * - ff_hot
     - 1.1
     - -39.59 (151)
     - -2.75 (180)
     - -29.8 to 51.0
     - +104.2, -110.4
     - +83.7, -85.6
     - none
   * - ff_hot
     - 2.2
     - -34.58 (503)
     - -2.61 (180)
     - -33.1 to 53.8
     - +104.2, -110.4
     - +83.7, -85.6
     - none
   * - ff_hot
     - 4.4
     - -28.11 (505)
     - -3.49 (480)
     - -35.8 to 57.3
     - +104.2, -110.4
     - +83.7, -85.6
     - none

.. figure:: twinrun.png
   :alt: end-of-gap residue, IOC and the cathodic factor per cycle

   End-of-gap residue, IOC and the cathodic factor per cycle at tt on 2.2 uF, from this run.

The factor of each step, and the IOC that balances it (110 nA times 1/factor - 1):

.. list-table::
   :header-rows: 1

   * - step
     - cycles
     - factor
     - balancing IOC (nA)
   * - 1
     - 1 to 50
     - 1.007
     - -0.8
   * - 2
     - 51 to 100
     - 1.270
     - -23.4
   * - 3
     - 101 to 150
     - 0.786
     - 29.9
   * - 4
     - 151 to 200
     - 1.269
     - -23.3
   * - 5
     - 201 to 250
     - 0.887
     - 14.0
   * - 6
     - 251 to 300
     - 0.954
     - 5.3
   * - 7
     - 301 to 350
     - 1.197
     - -18.1
   * - 8
     - 351 to 400
     - 0.946
     - 6.3
   * - 9
     - 401 to 450
     - 1.030
     - -3.2
   * - 10
     - 451 to 500
     - 0.717
     - 43.4
   * - 11
     - 501 to 550
     - 1.152
     - -14.5
   * - 12
     - 551 to 600
     - 1.023
     - -2.5
   * - 13
     - 601 to 650
     - 0.898
     - 12.5
   * - 14
     - 651 to 700
     - 1.173
     - -16.2
   * - 15
     - 701 to 750
     - 0.882
     - 14.7
   * - 16
     - 751 to 800
     - 0.972
     - 3.2
   * - 17
     - 801 to 850
     - 0.780
     - 31.0
   * - 18
     - 851 to 900
     - 0.942
     - 6.8
   * - 19
     - 901 to 950
     - 0.822
     - 23.8
   * - 20
     - 951 to 1000
     - 0.857
     - 18.4

The fitted cards:

::

   tt: .model pbmodel padbalancer x0_hi=0.0494937 slope_hi=0.00121323 ispec_hi=6.97324e-06 imax_hi=0.00120401 x0_lo=0.0456823 slope_lo=0.00130607 ispec_lo=1.37182e-05 imax_lo=0.00212033 gain=30.1313 tau_loop=3.04742e-06 i_zero=3.32675e-11 idd_awake=6.2052e-06 idd_asleep=1.12101e-09 t_wake=2.84998e-05 gm_int=12253.3 cp_ratio=6.05323 x_sat=0.0672488 x_null=-0.000493492 g2=4.22353e-08 ioc_src=6.46673e-08 ioc_snk=6.84848e-08 hold_shift=4.48252e-10 idd_track=2.87833e-07 leak_c=0.2524 leak_l=0.36651 leak_v=0.05
   ss_cold: .model pbmodel padbalancer x0_hi=0.0508361 slope_hi=0.00114162 ispec_hi=6.761e-06 imax_hi=0.000745086 x0_lo=0.0461181 slope_lo=0.00120991 ispec_lo=1.48649e-05 imax_lo=0.00158327 gain=30.3164 tau_loop=3.66834e-06 i_zero=3.05524e-11 idd_awake=5.16153e-06 idd_asleep=8.68011e-10 t_wake=3.24589e-05 gm_int=9557.91 cp_ratio=6.05811 x_sat=0.0611994 x_null=-0.000552288 g2=3.8259e-08 ioc_src=4.83667e-08 ioc_snk=5.08828e-08 hold_shift=2.82828e-10 idd_track=2.33139e-07 leak_c=0.203069 leak_l=0.283639 leak_v=0.05
   ff_hot: .model pbmodel padbalancer x0_hi=0.0472701 slope_hi=0.00132713 ispec_hi=7.23482e-06 imax_hi=0.00167528 x0_lo=0.0448536 slope_lo=0.00148612 ispec_lo=1.38504e-05 imax_lo=0.00251272 gain=29.8014 tau_loop=2.3668e-06 i_zero=3.60734e-11 idd_awake=8.29401e-06 idd_asleep=5.1809e-09 t_wake=2.26201e-05 gm_int=16483.7 cp_ratio=6.04655 x_sat=0.076883 x_null=-0.000728232 g2=4.78971e-08 ioc_src=1.04245e-07 ioc_snk=1.10362e-07 hold_shift=9.05563e-10 idd_track=3.94499e-07 leak_c=0.305177 leak_l=0.526219 leak_v=0.05

Every one of the 9 runs completed.
