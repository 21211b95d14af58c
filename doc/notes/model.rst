Behavioural model
=================

``model/padbalancer.va`` is a Verilog-A model of the whole macro with the top level's pins
(VDDL, VDD, VSS, EN, E, OCEN, SMP, RST, IOC), so it drops into a bench in place of
``padbalancer``. It is compiled by
OpenVAF (``make model``) and loaded in ngspice with ``pre_osdi``. It is continuous in time,
because OpenVAF compiles the event functions (cross, timer, transition, absdelay) but gets them
wrong.

Equations
---------

The residue seen by the macro is x = V(E) - (V(VDD) + V(VSS))/2. The amplifier's output follows
x through a first-order lag, and a driver sees

    u = (x + A * x_lag) / (1 + A),   tau_loop * d(x_lag)/dt = x - x_lag

which is x itself in the steady state. A driver carrying a current I needs u = Vsg(I)/(1 + A),
and the model writes that law for each driver in the EKV form with a soft limit at its full
current:

    I_law = I_spec * ln(1 + exp((u - x0) / (2 s)))^2,   I = I_law / sqrt(1 + (I_law / I_max)^2)

Below x0 this is an exponential with s volts of residue per e-fold (s = n Ut / (1 + A), about
1.2 mV), above it a square law, and far beyond it the driver's full current where VO meets a
rail. MP sinks I_hi from E to VSS and MN sources I_lo from VDD into E. The zero-residue current
i_zero flows into the electrode at all times.

Sleep and wake follow an internal state w that relaxes towards EN (high only with VDDL present)
with a time constant of t_wake/ln 2 when rising and t_sleep (1 us) when falling. The drivers and
the active supply current are gated by a smooth step of w at one half, so the drivers turn on
t_wake after EN rises and off within a microsecond after it falls.

Fit
---

The ``model`` bench (``benches/model_bench.py``) fits every parameter at its corner from the
transistors, with the core extracted:

.. list-table::
   :header-rows: 1

   * - parameters
     - from
   * - x0, s, I_spec, I_max of each driver
     - a triangular sweep of V(E) over +-300 mV at 0.2 mV/us, each side's two passes combined
   * - A, tau_loop
     - a 10 mV step of x inside the window: the settled change of VO and its 63 % time
   * - idd_awake, idd_asleep, i_zero
     - the same run, averaged over 100 us before EN rises and before the step
   * - t_wake
     - the ``wake`` bench's wake-up time

The fit (``model/fit.py``) is a Levenberg-Marquardt least squares on the logarithm of the
current, over every point above 20 nA, and fails when the rms error exceeds 0.3 in ln I, when a
side never reaches 100 uA, or when a side's current has the wrong sign.

Ramp lag in the window sweep
----------------------------

The first fit took the law from the outward pass of the triangular sweep only, and the model's
residue at the end of the gap came out 0.8 to 1.0 mV above the transistors' at every corner. On a
ramp of 0.1 mV/us VO lags x by tau_loop (8.8 us at tt with the interleaved array the core then
had), so a pass sees the drivers about 0.9 mV
late, outward passes too little current and inward passes too much. A DC sweep of the same core
gives 4.39 uA at x = 50 mV where the outward pass reads 2.34 uA and the inward one 8.26 uA, the
geometric mean of the two. The fit now combines the two passes of each side by that mean
(``fit.static_sweep``), which cancels the lag exactly where the law is exponential, and the
difference at tt fell from 0.90 mV to 0.06 mV (``benches/model_bench.py`` run by hand on the tt
header and extracted netlist of ``signoff sim signoff/padbalancer.toml model --corner tt``).
The sweep then followed the window bench (+-150 mV at 0.1 mV/us). It now spans +-300 mV at twice
the rate, because on the R1 fault's core (edges near 130 mV) the old span never reached 100 uA
and the fit refused the sweep. The wider span costs a little accuracy in the law's limit, and the
difference read 0.27 mV at tt on the same netlist.

A DC sweep was tried for the fit as well. It reads the same edges as the window bench to
0.01 mV, but under the ngspice compatibility mode that sign-off sets (``ngbehavior=hsa``) every
point of the sweep falls back to gmin stepping and one side takes about 8 minutes instead of 5 s,
so the fit stays on the transient sweep.

Agreement
---------

The sign-off run of 2026-12-21 02:26 UTC on commit 71fb62b (``.ci/run`` in a clean clone) gave
these figures from the ``model`` bench, with the core extracted. The residues are at the end of
the 9.8 ms gap from +200 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (mV)
     - model (mV)
     - err_mv
     - longrun_mv
     - edges of the fitted law (mV)
     - gain
     - tau_loop (us)
     - t_wake (us)
   * - tt
     - 68.74
     - 68.81
     - 0.07
     - 68.40
     - 47.61, 42.62
     - 30.13
     - 3.0
     - 28.8
   * - ss_cold
     - 69.88
     - 69.90
     - 0.02
     - 69.49
     - 49.11, 43.17
     - 30.32
     - 3.7
     - 35.1
   * - ff_hot
     - 66.91
     - 67.03
     - 0.12
     - 66.62
     - 45.15, 41.36
     - 29.80
     - 2.4
     - 21.9

The gain is the change of VO over a 10 mV step of x, read 200 us after the step.

The largest residue of the 1000-cycle run is the end of the first gap, from +200 mV. After it the
residue settles at the upper or lower edge, whichever the current block of cathodic amplitude
pushes towards. The transistor runs take about 60 s at each corner and the 1000 cycles of the
model 7 to 9 s. The 100,000-cycle runs and the monophasic run are in ``doc/records/longrun.rst``.

Twin track
----------

The model has the top level's nine pins, so OCEN, SMP, RST and IOC work as on the macro. The
track keeps three states, each a voltage on an inner node:

* w_int, the integral term, V_int - VREF on the transistors;
* w_p, the proportional term, VP - V_int;
* h, the output stage's input, which follows w_int + w_p while EN is high and is held on the
  stage's gates through the pulse.

The window is SMP while the drivers are released (the smooth step of the awake state), so that
the model's sample starts at t_wake as its drivers do. SMP before the release resets w_p, as
PR5 does on the transistors. Inside the window both terms integrate the residue through Gm,
limited as a weak-inversion pair with its offset as the null:

    dw_int/dt = (Gm/C_int) x_sat tanh((x - x_null) / x_sat),   dw_p/dt = (C_int/C_p) dw_int/dt

Outside it both hold. RST, or OCEN low, clears both terms with a 1 us time constant. V_int
leaks at all times by leak_c - leak_l tanh(w_int / 50 mV), a constant part and a part towards
VREF that saturates as a switch's subthreshold current does. Asleep, h relaxes towards
w_int + w_p + hold_shift/G2 over tau_hold (1 ms), which gives the output stage's drift through
the pulse. IOC, out of the pin, is G2 h with a soft limit at each side's full scale,
i / (1 + (i/i_max)^4)^(1/4), sourced from VDD and sunk to VSS. With one sample a cycle this is
the loop of the plan,

    r(k+1) = r(k) + m - Ki (r(1) + ... + r(k)) - Kp r(k)

with Ki = G2 (Gm/C_int) t_s (0.8 mA 100 us / 110 nA) / Cdl and Kp = (C_int/C_p) Ki.

The leak and the drift act only in a transient. At the operating point they would have to be
balanced by the state's 1000 s hold conductance, which would throw the state volts away from its
preset, so the leak is scaled by min(t / 1 us, 1).

Fit of the track
~~~~~~~~~~~~~~~~

A run of the ``model`` bench with a cathodic factor (the twin rows' ``cath``) fits the IPCC as
above and then the track from three more transistor runs at the same corner: the ``track``
bench, writing V_int, VP and VREF beside its own tables, and the ``ioc_fs`` bench on each side
with the pin at 0.9 V.

.. list-table::
   :header-rows: 1

   * - parameters
     - from
   * - C_int/C_p, G2
     - the changes of V_int and VP - V_int over the window, and of IOC against VP over the
       cycle, at +20 and -20 mV
   * - Gm/C_int, x_null
     - scaled and shifted until the model's own run of the ``track`` bench reads the
       transistors' gain and null, then a second model run checks both
   * - x_sat
     - 2 n kT/q with n = 1.3 at the corner's temperature, not fitted
   * - leak_c, leak_l
     - V_int's slope from 50 us after SMP falls to the gap's end, at +20 and -20 mV
   * - hold_shift
     - the ``track`` bench's hold, over its 211 us of sleep
   * - i_max each side
     - the ``ioc_fs`` runs, V_int and VP preset 2 V from VREF
   * - idd_track
     - the supply current before the first pulse with OCEN high, less the IPCC's awake current

The leak was added after the first transistor check. Without it the model settled at the track
bench's null, -0.5 mV at tt, while the transistors went on drifting to -2.3 mV, the level of the
60-cycle record. The transistors' V_int, held 434 mV below VREF through a 9.8 ms gap, rose by
7 mV a gap (a probe run of the check's deck at tt), and that is 1.8 mV of residue through the
integral term. The track bench holds V_int for only 0.7 ms after its sample, under a tenth of that time. With the leak fitted,
the model settles at -2.37 mV at tt, and the transistor check reads within 1.5 mV at every
corner (``signoff sim signoff/padbalancer.toml model --corner CORNER --at cath=1.2,0.8``, run on
2026-12-21 before commit edbe8f5 with this model).

Two faults of the first cut were met on the way. The output stage's drift asleep was first a
constant slope of IOC while EN is low. At the operating point, which is solved asleep, only the
state's 1000 s hold conductance stood against that slope, and the model came up with IOC at its
full scale, 64.7 nA, where the transistors read -17 nA. The drift is now a relaxation towards an
offset, which has a finite operating point. Then the bench's first runs of both factors gave the
same model figures: the deck's parameter setter changed only the first .param line naming
``cath``, which in a model deck is the corner header's, so the bench's own line kept 1.2. The
setter now changes every line that names the parameter, and a unit test holds it.

The sign-off run of 2026-12-21 10:54 UTC on commit 0698eed (``.ci/run`` in a clean clone, pb_core
and pb_pi extracted) gave these figures from the ``model`` bench's twin runs. The gain and the null
are the track bench's, on the transistors and on the calibrated model. The end residue is the
worst of gaps 81 to 100 from reset, and the check is transistors minus model over gaps 96 to 98.

.. list-table::
   :header-rows: 1

   * - corner
     - Ki
     - Kp
     - gain, transistors / model (nA/mV)
     - null, transistors / model (mV)
     - end residue, cathodic 1.2 / 0.8 (mV)
     - check, 1.2 / 0.8 (mV)
   * - tt
     - 0.0464
     - 0.281
     - 0.957 / 0.957
     - -0.47 / -0.47
     - -2.36 / -0.15
     - -1.28 / -0.19
   * - ss_cold
     - 0.0320
     - 0.194
     - 0.663 / 0.663
     - -0.52 / -0.52
     - -2.46 / -0.41
     - -1.00 / -0.75
   * - ff_hot
     - 0.0738
     - 0.446
     - 1.502 / 1.502
     - -0.70 / -0.70
     - -2.55 / -0.24
     - -1.45 / -0.18

Each twin run took 75 to 107 s of transistor runs (six side by side) and 34 to 43 s for the
model's 100 cycles, its calibration and the three-cycle check. The transistors' IOC also moves for
about 200 us after each wake and drifts by about 1 nA over a gap as VP leaks (pb_ioc design
notes). Neither is in the model, because the stimulator reads IOC only while EN is low, and the
transistor check above bounds what they cost.

The R1 fault
------------

The planted fault ``r1_triple`` draws R1 with 150 unit segments instead of 50, in the layout
script and the schematic alike, so LVS of the faulted core still matches. The gain falls to about
10, the edges move out to near 130 mV, and the model, refitted on the faulted core, must carry
the residue of the long run outside 100 mV. It is aimed at the ``longrun`` row.
