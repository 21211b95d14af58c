Twin track over 60 cycles
=========================

Written by ``records/twin.py`` (``make twin``), started 2026-12-21 10:05 UTC on
commit 2645ac8 and finished 10:16 UTC. It ran:

* ``signoff sim signoff/padbalancer.toml model --corner tt --at cath=1.2 -j 1 --out build/records/twin_fit``
* ``signoff sim records/twin.toml twin --corner tt --at cath=1.2,0.8 -j 2 --out build/records/twin``

The transistor runs are the whole macro at tt (pb_core and pb_pi extracted from the layout, every other block as its schematic)
with OCEN high, from the integrator's reset and zero residue. The
bench's stimulator scales its cathodic phase by the factor in the heading and by
1 + IOC/110 nA, with the anodic phase at 0.8 mA, one cycle every 10 ms and SMP high for
the first 300 us of each gap (``benches/twin.sp``, 2.2 uF behind 2 kOhm). Each row is one
gap: the residue on the double layer and IOC 1 us before EN falls, and the charge the
macro put into the electrode during the gap (the IPCC's drivers, positive into the
electrode).

The model runs the same bench with the macro replaced by the behavioural model, fitted
at tt by the sign-off's ``model`` bench in twin-track mode
(cathodic factor 1.2),
which fits the IPCC and the track from the transistors
(pb_core and pb_pi extracted from the layout, every other block as its schematic).
Both runs start from reset, so
the model's column is a free run and not a continuation of the transistors' state.

.. figure:: twin.png
   :alt: end-of-gap residue and IOC per cycle, transistors and model

   End-of-gap residue and IOC per cycle from this run. The same figures are in
   ``twin.csv`` beside this record.

Cathodic phase 1.20 times the anodic
------------------------------------

60 gaps. Over the last 20 the end-of-gap residue lies between -2.3 and -2.3 mV (worst -2.3 mV), IOC between -18.4 and -18.4 nA, and the last gap's charge is 0.006 nC. 0 gaps end outside +-100 mV. The largest difference of the end-of-gap residue, model minus transistors, is +1.30 mV (gap 4) over all 60 gaps and -0.06 mV (gap 60) over the last 20. The model's IOC at the last gap's end is -18.3 nA.

.. list-table::
   :header-rows: 1

   * - gap
     - residue (mV)
     - residue on the model (mV)
     - IOC (nA)
     - IOC on the model (nA)
     - charge (nC)
   * - 1
     - -7.70
     - -7.27
     - -5.30
     - -6.50
     - 0.0169
   * - 2
     - -12.86
     - -11.96
     - -11.03
     - -11.76
     - 0.0269
   * - 3
     - -15.75
     - -14.56
     - -15.30
     - -15.57
     - 0.0326
   * - 4
     - -16.95
     - -15.65
     - -18.35
     - -18.27
     - 0.0349
   * - 5
     - -16.95
     - -15.66
     - -20.40
     - -20.11
     - 0.0349
   * - 6
     - -16.13
     - -14.95
     - -21.69
     - -21.26
     - 0.0333
   * - 7
     - -14.81
     - -13.79
     - -22.37
     - -21.89
     - 0.0307
   * - 8
     - -13.21
     - -12.38
     - -22.60
     - -22.12
     - 0.0276
   * - 9
     - -11.53
     - -10.87
     - -22.53
     - -22.06
     - 0.0243
   * - 10
     - -9.89
     - -9.39
     - -22.25
     - -21.82
     - 0.0211
   * - 11
     - -8.34
     - -8.01
     - -21.83
     - -21.45
     - 0.0181
   * - 12
     - -6.98
     - -6.77
     - -21.37
     - -21.04
     - 0.0155
   * - 13
     - -5.79
     - -5.69
     - -20.89
     - -20.60
     - 0.0132
   * - 14
     - -4.80
     - -4.79
     - -20.42
     - -20.19
     - 0.0112
   * - 15
     - -4.00
     - -4.05
     - -20.00
     - -19.81
     - 0.0096
   * - 16
     - -3.36
     - -3.47
     - -19.62
     - -19.47
     - 0.0084
   * - 17
     - -2.88
     - -3.02
     - -19.29
     - -19.18
     - 0.0075
   * - 18
     - -2.52
     - -2.68
     - -19.03
     - -18.94
     - 0.0068
   * - 19
     - -2.26
     - -2.43
     - -18.82
     - -18.75
     - 0.0063
   * - 20
     - -2.10
     - -2.27
     - -18.65
     - -18.60
     - 0.0059
   * - 21
     - -1.99
     - -2.16
     - -18.52
     - -18.48
     - 0.0057
   * - 22
     - -1.94
     - -2.10
     - -18.43
     - -18.40
     - 0.0056
   * - 23
     - -1.93
     - -2.08
     - -18.36
     - -18.34
     - 0.0056
   * - 24
     - -1.94
     - -2.08
     - -18.32
     - -18.30
     - 0.0056
   * - 25
     - -1.97
     - -2.09
     - -18.29
     - -18.27
     - 0.0057
   * - 26
     - -2.01
     - -2.11
     - -18.29
     - -18.26
     - 0.0058
   * - 27
     - -2.05
     - -2.14
     - -18.28
     - -18.25
     - 0.0058
   * - 28
     - -2.09
     - -2.18
     - -18.28
     - -18.25
     - 0.0059
   * - 29
     - -2.13
     - -2.21
     - -18.30
     - -18.26
     - 0.0060
   * - 30
     - -2.17
     - -2.24
     - -18.31
     - -18.27
     - 0.0061
   * - 31
     - -2.20
     - -2.26
     - -18.32
     - -18.28
     - 0.0061
   * - 32
     - -2.23
     - -2.28
     - -18.34
     - -18.28
     - 0.0062
   * - 33
     - -2.25
     - -2.30
     - -18.35
     - -18.29
     - 0.0062
   * - 34
     - -2.27
     - -2.32
     - -18.35
     - -18.30
     - 0.0063
   * - 35
     - -2.28
     - -2.33
     - -18.37
     - -18.31
     - 0.0063
   * - 36
     - -2.29
     - -2.34
     - -18.37
     - -18.31
     - 0.0063
   * - 37
     - -2.30
     - -2.35
     - -18.38
     - -18.32
     - 0.0063
   * - 38
     - -2.31
     - -2.35
     - -18.38
     - -18.32
     - 0.0063
   * - 39
     - -2.31
     - -2.36
     - -18.38
     - -18.33
     - 0.0064
   * - 40
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 41
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 42
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 43
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 44
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 45
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 46
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 47
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 48
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0064
   * - 49
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 50
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 51
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 52
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 53
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 54
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 55
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 56
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 57
     - -2.30
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 58
     - -2.30
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 59
     - -2.31
     - -2.36
     - -18.39
     - -18.33
     - 0.0063
   * - 60
     - -2.29
     - -2.36
     - -18.38
     - -18.33
     - 0.0063

Cathodic phase 0.80 times the anodic
------------------------------------

60 gaps. Over the last 20 the end-of-gap residue lies between 1.4 and 1.6 mV (worst 1.6 mV), IOC between 27.5 and 27.6 nA, and the last gap's charge is -0.001 nC. 0 gaps end outside +-100 mV. The largest difference of the end-of-gap residue, model minus transistors, is -1.90 mV (gap 26) over all 60 gaps and -1.59 mV (gap 60) over the last 20. The model's IOC at the last gap's end is 27.5 nA.

.. list-table::
   :header-rows: 1

   * - gap
     - residue (mV)
     - residue on the model (mV)
     - IOC (nA)
     - IOC on the model (nA)
     - charge (nC)
   * - 1
     - 6.97
     - 7.27
     - 8.20
     - 7.67
     - -0.0117
   * - 2
     - 12.07
     - 12.51
     - 13.95
     - 13.77
     - -0.0217
   * - 3
     - 15.64
     - 16.13
     - 18.88
     - 18.91
     - -0.0287
   * - 4
     - 17.91
     - 18.40
     - 23.01
     - 23.18
     - -0.0331
   * - 5
     - 19.08
     - 19.53
     - 26.40
     - 26.65
     - -0.0354
   * - 6
     - 19.36
     - 19.75
     - 29.10
     - 29.40
     - -0.0359
   * - 7
     - 18.93
     - 19.24
     - 31.16
     - 31.52
     - -0.0351
   * - 8
     - 17.96
     - 18.18
     - 32.66
     - 33.06
     - -0.0332
   * - 9
     - 16.59
     - 16.70
     - 33.65
     - 34.11
     - -0.0305
   * - 10
     - 14.96
     - 14.95
     - 34.21
     - 34.72
     - -0.0273
   * - 11
     - 13.19
     - 13.04
     - 34.41
     - 34.97
     - -0.0239
   * - 12
     - 11.37
     - 11.06
     - 34.31
     - 34.92
     - -0.0203
   * - 13
     - 9.58
     - 9.10
     - 33.99
     - 34.62
     - -0.0168
   * - 14
     - 7.86
     - 7.22
     - 33.49
     - 34.14
     - -0.0135
   * - 15
     - 6.29
     - 5.46
     - 32.88
     - 33.51
     - -0.0104
   * - 16
     - 4.88
     - 3.88
     - 32.21
     - 32.81
     - -0.0077
   * - 17
     - 3.65
     - 2.48
     - 31.51
     - 32.06
     - -0.0053
   * - 18
     - 2.61
     - 1.27
     - 30.82
     - 31.30
     - -0.0032
   * - 19
     - 1.75
     - 0.27
     - 30.16
     - 30.56
     - -0.0016
   * - 20
     - 1.06
     - -0.53
     - 29.54
     - 29.87
     - -0.0002
   * - 21
     - 0.54
     - -1.16
     - 28.99
     - 29.23
     - 0.0008
   * - 22
     - 0.16
     - -1.61
     - 28.51
     - 28.67
     - 0.0015
   * - 23
     - -0.08
     - -1.92
     - 28.09
     - 28.19
     - 0.0020
   * - 24
     - -0.22
     - -2.09
     - 27.75
     - 27.78
     - 0.0023
   * - 25
     - -0.27
     - -2.17
     - 27.48
     - 27.45
     - 0.0024
   * - 26
     - -0.25
     - -2.15
     - 27.27
     - 27.20
     - 0.0023
   * - 27
     - -0.17
     - -2.07
     - 27.11
     - 27.01
     - 0.0022
   * - 28
     - -0.04
     - -1.93
     - 27.00
     - 26.88
     - 0.0019
   * - 29
     - 0.11
     - -1.76
     - 26.94
     - 26.79
     - 0.0016
   * - 30
     - 0.27
     - -1.57
     - 26.92
     - 26.76
     - 0.0013
   * - 31
     - 0.45
     - -1.37
     - 26.92
     - 26.75
     - 0.0010
   * - 32
     - 0.62
     - -1.17
     - 26.96
     - 26.78
     - 0.0007
   * - 33
     - 0.78
     - -0.98
     - 26.99
     - 26.83
     - 0.0003
   * - 34
     - 0.93
     - -0.80
     - 27.05
     - 26.89
     - 0.0000
   * - 35
     - 1.07
     - -0.63
     - 27.11
     - 26.96
     - -0.0002
   * - 36
     - 1.19
     - -0.48
     - 27.18
     - 27.03
     - -0.0005
   * - 37
     - 1.29
     - -0.36
     - 27.24
     - 27.11
     - -0.0007
   * - 38
     - 1.37
     - -0.25
     - 27.31
     - 27.18
     - -0.0008
   * - 39
     - 1.44
     - -0.16
     - 27.36
     - 27.25
     - -0.0010
   * - 40
     - 1.50
     - -0.09
     - 27.42
     - 27.31
     - -0.0011
   * - 41
     - 1.53
     - -0.04
     - 27.47
     - 27.37
     - -0.0011
   * - 42
     - 1.55
     - -0.00
     - 27.50
     - 27.42
     - -0.0012
   * - 43
     - 1.56
     - 0.02
     - 27.53
     - 27.46
     - -0.0012
   * - 44
     - 1.57
     - 0.03
     - 27.56
     - 27.50
     - -0.0012
   * - 45
     - 1.56
     - 0.04
     - 27.57
     - 27.53
     - -0.0012
   * - 46
     - 1.55
     - 0.03
     - 27.59
     - 27.55
     - -0.0012
   * - 47
     - 1.54
     - 0.02
     - 27.58
     - 27.56
     - -0.0012
   * - 48
     - 1.53
     - 0.01
     - 27.59
     - 27.57
     - -0.0011
   * - 49
     - 1.52
     - -0.01
     - 27.59
     - 27.58
     - -0.0011
   * - 50
     - 1.50
     - -0.02
     - 27.59
     - 27.58
     - -0.0011
   * - 51
     - 1.49
     - -0.04
     - 27.59
     - 27.58
     - -0.0011
   * - 52
     - 1.49
     - -0.06
     - 27.60
     - 27.58
     - -0.0010
   * - 53
     - 1.48
     - -0.08
     - 27.60
     - 27.57
     - -0.0010
   * - 54
     - 1.47
     - -0.09
     - 27.59
     - 27.57
     - -0.0010
   * - 55
     - 1.46
     - -0.11
     - 27.59
     - 27.56
     - -0.0010
   * - 56
     - 1.45
     - -0.12
     - 27.59
     - 27.55
     - -0.0010
   * - 57
     - 1.45
     - -0.13
     - 27.59
     - 27.55
     - -0.0010
   * - 58
     - 1.44
     - -0.14
     - 27.58
     - 27.54
     - -0.0010
   * - 59
     - 1.43
     - -0.15
     - 27.58
     - 27.53
     - -0.0009
   * - 60
     - 1.43
     - -0.16
     - 27.58
     - 27.53
     - -0.0009

The fitted card:

::

   .model pbmodel padbalancer x0_hi=0.0494937 slope_hi=0.00121323 ispec_hi=6.97324e-06 imax_hi=0.00120401 x0_lo=0.0456823 slope_lo=0.00130607 ispec_lo=1.37182e-05 imax_lo=0.00212033 gain=30.1313 tau_loop=3.04742e-06 i_zero=3.32675e-11 idd_awake=6.2052e-06 idd_asleep=1.12101e-09 t_wake=2.84998e-05 gm_int=12253.3 cp_ratio=6.05323 x_sat=0.0672488 x_null=-0.000493492 g2=4.22353e-08 ioc_src=6.46673e-08 ioc_snk=6.84848e-08 hold_shift=4.48252e-10 idd_track=2.87833e-07 leak_c=0.2524 leak_l=0.36651 leak_v=0.05

The transistors' ``signoff sim`` exited with 0, and its last line was:

::

   Not a sign-off. Schematic of pb_ls, pb_bias, pb_rel, pb_ls_static, pb_smp and 2 more; runs in build/records/twin/spec
