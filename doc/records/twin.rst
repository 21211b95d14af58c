Twin track over 60 cycles
=========================

Written by ``records/twin.py`` (``make twin``) from ``signoff sim records/twin.toml twin --corner tt --at cath=1.2,0.8 -j 2 --out build/records/twin``, started
2026-12-21 05:20 UTC on commit bc2e781 and finished 05:47 UTC.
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
     - -5.60
     - 0.0168
   * - 2
     - -12.73
     - -11.48
     - 0.0267
   * - 3
     - -15.45
     - -15.77
     - 0.0320
   * - 4
     - -16.47
     - -18.74
     - 0.0340
   * - 5
     - -16.31
     - -20.68
     - 0.0336
   * - 6
     - -15.39
     - -21.82
     - 0.0318
   * - 7
     - -14.02
     - -22.38
     - 0.0292
   * - 8
     - -12.42
     - -22.50
     - 0.0260
   * - 9
     - -10.78
     - -22.35
     - 0.0228
   * - 10
     - -9.21
     - -22.01
     - 0.0198
   * - 11
     - -7.75
     - -21.57
     - 0.0170
   * - 12
     - -6.49
     - -21.09
     - 0.0145
   * - 13
     - -5.42
     - -20.63
     - 0.0124
   * - 14
     - -4.53
     - -20.19
     - 0.0107
   * - 15
     - -3.82
     - -19.79
     - 0.0093
   * - 16
     - -3.27
     - -19.45
     - 0.0082
   * - 17
     - -2.85
     - -19.17
     - 0.0074
   * - 18
     - -2.55
     - -18.94
     - 0.0068
   * - 19
     - -2.34
     - -18.75
     - 0.0064
   * - 20
     - -2.20
     - -18.62
     - 0.0061
   * - 21
     - -2.11
     - -18.51
     - 0.0059
   * - 22
     - -2.06
     - -18.43
     - 0.0059
   * - 23
     - -2.05
     - -18.38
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
     - -18.31
     - 0.0059
   * - 27
     - -2.13
     - -18.31
     - 0.0060
   * - 28
     - -2.16
     - -18.31
     - 0.0060
   * - 29
     - -2.19
     - -18.32
     - 0.0061
   * - 30
     - -2.22
     - -18.33
     - 0.0062
   * - 31
     - -2.25
     - -18.34
     - 0.0062
   * - 32
     - -2.27
     - -18.35
     - 0.0062
   * - 33
     - -2.28
     - -18.35
     - 0.0063
   * - 34
     - -2.30
     - -18.37
     - 0.0063
   * - 35
     - -2.32
     - -18.38
     - 0.0064
   * - 36
     - -2.33
     - -18.39
     - 0.0064
   * - 37
     - -2.34
     - -18.40
     - 0.0064
   * - 38
     - -2.34
     - -18.41
     - 0.0064
   * - 39
     - -2.34
     - -18.41
     - 0.0064
   * - 40
     - -2.34
     - -18.41
     - 0.0064
   * - 41
     - -2.34
     - -18.41
     - 0.0064
   * - 42
     - -2.34
     - -18.41
     - 0.0064
   * - 43
     - -2.34
     - -18.41
     - 0.0064
   * - 44
     - -2.33
     - -18.41
     - 0.0064
   * - 45
     - -2.33
     - -18.41
     - 0.0064
   * - 46
     - -2.33
     - -18.41
     - 0.0064
   * - 47
     - -2.33
     - -18.41
     - 0.0064
   * - 48
     - -2.33
     - -18.41
     - 0.0064
   * - 49
     - -2.33
     - -18.41
     - 0.0064
   * - 50
     - -2.33
     - -18.41
     - 0.0064
   * - 51
     - -2.33
     - -18.41
     - 0.0064
   * - 52
     - -2.32
     - -18.41
     - 0.0064
   * - 53
     - -2.32
     - -18.41
     - 0.0064
   * - 54
     - -2.32
     - -18.43
     - 0.0064
   * - 55
     - -2.31
     - -18.40
     - 0.0063
   * - 56
     - -2.32
     - -18.40
     - 0.0064
   * - 57
     - -2.32
     - -18.40
     - 0.0064
   * - 58
     - -2.32
     - -18.41
     - 0.0064
   * - 59
     - -2.32
     - -18.41
     - 0.0064
   * - 60
     - -2.31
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
     - 8.56
     - -0.0118
   * - 2
     - 11.97
     - 14.50
     - -0.0215
   * - 3
     - 15.40
     - 19.52
     - -0.0282
   * - 4
     - 17.50
     - 23.66
     - -0.0323
   * - 5
     - 18.51
     - 27.00
     - -0.0343
   * - 6
     - 18.63
     - 29.60
     - -0.0345
   * - 7
     - 18.07
     - 31.55
     - -0.0334
   * - 8
     - 17.00
     - 32.90
     - -0.0313
   * - 9
     - 15.57
     - 33.76
     - -0.0286
   * - 10
     - 13.92
     - 34.18
     - -0.0253
   * - 11
     - 12.15
     - 34.24
     - -0.0219
   * - 12
     - 10.37
     - 34.05
     - -0.0184
   * - 13
     - 8.65
     - 33.64
     - -0.0150
   * - 14
     - 7.04
     - 33.08
     - -0.0119
   * - 15
     - 5.57
     - 32.44
     - -0.0091
   * - 16
     - 4.28
     - 31.76
     - -0.0065
   * - 17
     - 3.17
     - 31.06
     - -0.0044
   * - 18
     - 2.25
     - 30.40
     - -0.0026
   * - 19
     - 1.50
     - 29.77
     - -0.0011
   * - 20
     - 0.92
     - 29.20
     - 0.0000
   * - 21
     - 0.49
     - 28.70
     - 0.0009
   * - 22
     - 0.19
     - 28.27
     - 0.0015
   * - 23
     - 0.01
     - 27.91
     - 0.0018
   * - 24
     - -0.08
     - 27.62
     - 0.0020
   * - 25
     - -0.09
     - 27.39
     - 0.0020
   * - 26
     - -0.04
     - 27.22
     - 0.0019
   * - 27
     - 0.05
     - 27.10
     - 0.0017
   * - 28
     - 0.17
     - 27.03
     - 0.0015
   * - 29
     - 0.31
     - 27.00
     - 0.0012
   * - 30
     - 0.47
     - 26.99
     - 0.0009
   * - 31
     - 0.62
     - 27.01
     - 0.0006
   * - 32
     - 0.77
     - 27.04
     - 0.0003
   * - 33
     - 0.90
     - 27.09
     - 0.0001
   * - 34
     - 1.03
     - 27.15
     - -0.0002
   * - 35
     - 1.14
     - 27.21
     - -0.0004
   * - 36
     - 1.23
     - 27.27
     - -0.0006
   * - 37
     - 1.31
     - 27.32
     - -0.0007
   * - 38
     - 1.38
     - 27.37
     - -0.0009
   * - 39
     - 1.43
     - 27.42
     - -0.0010
   * - 40
     - 1.46
     - 27.47
     - -0.0010
   * - 41
     - 1.49
     - 27.51
     - -0.0011
   * - 42
     - 1.50
     - 27.54
     - -0.0011
   * - 43
     - 1.51
     - 27.56
     - -0.0011
   * - 44
     - 1.51
     - 27.58
     - -0.0011
   * - 45
     - 1.51
     - 27.59
     - -0.0011
   * - 46
     - 1.50
     - 27.60
     - -0.0011
   * - 47
     - 1.49
     - 27.61
     - -0.0011
   * - 48
     - 1.48
     - 27.61
     - -0.0011
   * - 49
     - 1.47
     - 27.62
     - -0.0010
   * - 50
     - 1.45
     - 27.61
     - -0.0010
   * - 51
     - 1.44
     - 27.61
     - -0.0010
   * - 52
     - 1.43
     - 27.61
     - -0.0010
   * - 53
     - 1.42
     - 27.60
     - -0.0009
   * - 54
     - 1.41
     - 27.60
     - -0.0009
   * - 55
     - 1.40
     - 27.59
     - -0.0009
   * - 56
     - 1.39
     - 27.59
     - -0.0009
   * - 57
     - 1.39
     - 27.58
     - -0.0009
   * - 58
     - 1.38
     - 27.58
     - -0.0009
   * - 59
     - 1.38
     - 27.57
     - -0.0009
   * - 60
     - 1.38
     - 27.58
     - -0.0009

``signoff sim`` exited with 0, and its last line was:

::

   Not a sign-off. Schematic of pb_ls, pb_bias, pb_rel, pb_ls_static, pb_smp and 3 more; runs in build/records/twin/spec
