Twin track over 60 cycles
=========================

Written by ``records/twin.py`` (``make twin``) from ``signoff sim records/twin.toml twin --corner tt --at cath=1.2,0.8 -j 2 --out build/records/twin``, started
2026-12-21 08:14 UTC on commit 503036a and finished 08:24 UTC.
Both runs are the whole macro on transistors at tt (the core extracted, every other block
as its schematic) with OCEN high, from the integrator's reset and zero residue. The
bench's stimulator scales its cathodic phase by the factor in the heading and by
1 + IOC/110 nA, with the anodic phase at 0.8 mA, one cycle every 10 ms and SMP high for
the first 300 us of each gap (``benches/twin.sp``). Each row is one gap: the residue on
the double layer and IOC just before EN falls, and the charge the macro put into the
electrode during the gap (the IPCC's drivers, positive into the electrode).

Cathodic phase 1.20 times the anodic
------------------------------------

60 gaps. Over the last 20 the end-of-gap residue lies between -2.3 and -2.3 mV (worst -2.3 mV), IOC between -18.4 and -18.4 nA, and the last gap's charge is 0.006 nC. 0 gaps end outside +-100 mV.

.. list-table::
   :header-rows: 1

   * - gap
     - residue (mV)
     - IOC (nA)
     - charge (nC)
   * - 1
     - -7.70
     - -5.64
     - 0.0168
   * - 2
     - -12.72
     - -11.55
     - 0.0266
   * - 3
     - -15.39
     - -15.84
     - 0.0319
   * - 4
     - -16.38
     - -18.81
     - 0.0338
   * - 5
     - -16.20
     - -20.72
     - 0.0334
   * - 6
     - -15.26
     - -21.85
     - 0.0316
   * - 7
     - -13.88
     - -22.38
     - 0.0289
   * - 8
     - -12.28
     - -22.48
     - 0.0258
   * - 9
     - -10.65
     - -22.32
     - 0.0226
   * - 10
     - -9.09
     - -21.98
     - 0.0195
   * - 11
     - -7.65
     - -21.52
     - 0.0167
   * - 12
     - -6.41
     - -21.06
     - 0.0143
   * - 13
     - -5.35
     - -20.59
     - 0.0123
   * - 14
     - -4.48
     - -20.15
     - 0.0106
   * - 15
     - -3.78
     - -19.76
     - 0.0092
   * - 16
     - -3.24
     - -19.43
     - 0.0082
   * - 17
     - -2.83
     - -19.16
     - 0.0073
   * - 18
     - -2.53
     - -18.93
     - 0.0068
   * - 19
     - -2.32
     - -18.74
     - 0.0064
   * - 20
     - -2.18
     - -18.60
     - 0.0061
   * - 21
     - -2.10
     - -18.50
     - 0.0059
   * - 22
     - -2.06
     - -18.42
     - 0.0058
   * - 23
     - -2.04
     - -18.37
     - 0.0058
   * - 24
     - -2.05
     - -18.34
     - 0.0058
   * - 25
     - -2.07
     - -18.32
     - 0.0059
   * - 26
     - -2.10
     - -18.32
     - 0.0059
   * - 27
     - -2.13
     - -18.32
     - 0.0060
   * - 28
     - -2.16
     - -18.32
     - 0.0060
   * - 29
     - -2.19
     - -18.33
     - 0.0061
   * - 30
     - -2.21
     - -18.34
     - 0.0061
   * - 31
     - -2.24
     - -18.34
     - 0.0062
   * - 32
     - -2.25
     - -18.35
     - 0.0062
   * - 33
     - -2.27
     - -18.36
     - 0.0063
   * - 34
     - -2.28
     - -18.37
     - 0.0063
   * - 35
     - -2.29
     - -18.37
     - 0.0063
   * - 36
     - -2.30
     - -18.38
     - 0.0063
   * - 37
     - -2.31
     - -18.39
     - 0.0063
   * - 38
     - -2.32
     - -18.39
     - 0.0063
   * - 39
     - -2.32
     - -18.40
     - 0.0064
   * - 40
     - -2.32
     - -18.40
     - 0.0064
   * - 41
     - -2.32
     - -18.40
     - 0.0064
   * - 42
     - -2.32
     - -18.40
     - 0.0064
   * - 43
     - -2.32
     - -18.41
     - 0.0064
   * - 44
     - -2.32
     - -18.41
     - 0.0064
   * - 45
     - -2.32
     - -18.41
     - 0.0064
   * - 46
     - -2.32
     - -18.41
     - 0.0064
   * - 47
     - -2.32
     - -18.41
     - 0.0063
   * - 48
     - -2.32
     - -18.41
     - 0.0063
   * - 49
     - -2.31
     - -18.41
     - 0.0063
   * - 50
     - -2.31
     - -18.41
     - 0.0063
   * - 51
     - -2.31
     - -18.41
     - 0.0063
   * - 52
     - -2.31
     - -18.41
     - 0.0063
   * - 53
     - -2.31
     - -18.40
     - 0.0063
   * - 54
     - -2.31
     - -18.41
     - 0.0063
   * - 55
     - -2.31
     - -18.41
     - 0.0063
   * - 56
     - -2.31
     - -18.41
     - 0.0063
   * - 57
     - -2.31
     - -18.41
     - 0.0063
   * - 58
     - -2.31
     - -18.41
     - 0.0063
   * - 59
     - -2.31
     - -18.41
     - 0.0063
   * - 60
     - -2.29
     - -18.39
     - 0.0063

Cathodic phase 0.80 times the anodic
------------------------------------

60 gaps. Over the last 20 the end-of-gap residue lies between 1.4 and 1.5 mV (worst 1.5 mV), IOC between 27.5 and 27.6 nA, and the last gap's charge is -0.001 nC. 0 gaps end outside +-100 mV.

.. list-table::
   :header-rows: 1

   * - gap
     - residue (mV)
     - IOC (nA)
     - charge (nC)
   * - 1
     - 6.97
     - 8.64
     - -0.0118
   * - 2
     - 11.95
     - 14.62
     - -0.0215
   * - 3
     - 15.34
     - 19.63
     - -0.0281
   * - 4
     - 17.42
     - 23.78
     - -0.0321
   * - 5
     - 18.39
     - 27.11
     - -0.0340
   * - 6
     - 18.49
     - 29.69
     - -0.0342
   * - 7
     - 17.90
     - 31.61
     - -0.0331
   * - 8
     - 16.81
     - 32.93
     - -0.0310
   * - 9
     - 15.37
     - 33.77
     - -0.0282
   * - 10
     - 13.72
     - 34.17
     - -0.0249
   * - 11
     - 11.96
     - 34.21
     - -0.0215
   * - 12
     - 10.19
     - 33.99
     - -0.0180
   * - 13
     - 8.48
     - 33.56
     - -0.0147
   * - 14
     - 6.88
     - 33.01
     - -0.0116
   * - 15
     - 5.44
     - 32.35
     - -0.0088
   * - 16
     - 4.17
     - 31.67
     - -0.0063
   * - 17
     - 3.08
     - 30.98
     - -0.0042
   * - 18
     - 2.18
     - 30.32
     - -0.0024
   * - 19
     - 1.45
     - 29.70
     - -0.0010
   * - 20
     - 0.89
     - 29.14
     - 0.0001
   * - 21
     - 0.47
     - 28.65
     - 0.0009
   * - 22
     - 0.19
     - 28.23
     - 0.0015
   * - 23
     - 0.02
     - 27.87
     - 0.0018
   * - 24
     - -0.06
     - 27.60
     - 0.0020
   * - 25
     - -0.07
     - 27.38
     - 0.0020
   * - 26
     - -0.02
     - 27.22
     - 0.0019
   * - 27
     - 0.08
     - 27.11
     - 0.0017
   * - 28
     - 0.20
     - 27.04
     - 0.0014
   * - 29
     - 0.34
     - 27.01
     - 0.0012
   * - 30
     - 0.49
     - 27.01
     - 0.0009
   * - 31
     - 0.64
     - 27.03
     - 0.0006
   * - 32
     - 0.78
     - 27.07
     - 0.0003
   * - 33
     - 0.91
     - 27.11
     - 0.0001
   * - 34
     - 1.03
     - 27.16
     - -0.0002
   * - 35
     - 1.13
     - 27.22
     - -0.0004
   * - 36
     - 1.22
     - 27.27
     - -0.0006
   * - 37
     - 1.30
     - 27.33
     - -0.0007
   * - 38
     - 1.36
     - 27.38
     - -0.0008
   * - 39
     - 1.41
     - 27.43
     - -0.0009
   * - 40
     - 1.44
     - 27.47
     - -0.0010
   * - 41
     - 1.47
     - 27.51
     - -0.0010
   * - 42
     - 1.48
     - 27.56
     - -0.0011
   * - 43
     - 1.48
     - 27.56
     - -0.0011
   * - 44
     - 1.49
     - 27.58
     - -0.0011
   * - 45
     - 1.48
     - 27.59
     - -0.0011
   * - 46
     - 1.47
     - 27.60
     - -0.0010
   * - 47
     - 1.47
     - 27.61
     - -0.0010
   * - 48
     - 1.45
     - 27.61
     - -0.0010
   * - 49
     - 1.44
     - 27.61
     - -0.0010
   * - 50
     - 1.43
     - 27.61
     - -0.0010
   * - 51
     - 1.42
     - 27.60
     - -0.0009
   * - 52
     - 1.41
     - 27.60
     - -0.0009
   * - 53
     - 1.40
     - 27.60
     - -0.0009
   * - 54
     - 1.39
     - 27.59
     - -0.0009
   * - 55
     - 1.38
     - 27.59
     - -0.0009
   * - 56
     - 1.38
     - 27.58
     - -0.0009
   * - 57
     - 1.37
     - 27.58
     - -0.0008
   * - 58
     - 1.37
     - 27.58
     - -0.0008
   * - 59
     - 1.36
     - 27.57
     - -0.0008
   * - 60
     - 1.36
     - 27.58
     - -0.0008

``signoff sim`` exited with 0, and its last line was:

::

   Not a sign-off. Schematic of pb_ls, pb_bias, pb_rel, pb_ls_static, pb_smp and 3 more; runs in build/records/twin/spec
