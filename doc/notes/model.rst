Behavioural model
=================

``model/padbalancer.va`` is a Verilog-A model of the whole macro with the top level's pins
(VDDL, VDD, VSS, EN, E), so it drops into a bench in place of ``padbalancer``. It is compiled by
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

The R1 fault
------------

The planted fault ``r1_triple`` draws R1 with 150 unit segments instead of 50, in the layout
script and the schematic alike, so LVS of the faulted core still matches. The gain falls to about
10, the edges move out to near 130 mV, and the model, refitted on the faulted core, must carry
the residue of the long run outside 100 mV. It is aimed at the ``longrun`` row.
