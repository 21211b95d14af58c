Testbench notes
===============

Wake charge measured on Cdl picked up the stimulator
----------------------------------------------------

The first wake measurement took the charge per enable edge from the change of the voltage
across Cdl. The stimulator's last edge (1 us) overlaps EN rising, so part of the anodic phase
landed in the window and the bench reported 1.2 nC on a macro that injected almost nothing. The
bench now puts a 0 V sense source in series with the macro's E pin and integrates the macro's own
current across each edge, less the settled leakage over the same time.

DC sweep of the window did not converge
---------------------------------------

The window was first a DC sweep of V(E) with EN held high. Every point needed gmin stepping,
because the start-up and timing nodes float at DC, and a mismatch sample ran for more than four
minutes. The bench is now a transient: the macro wakes, and V(E) then ramps down to -150 mV, up
to +150 mV and back at 0.1 mV/us. Each edge is taken on the way up and on the way down and the two
are averaged, so the loop's lag cancels. At tt the result agrees with the DC sweep within 0.02 mV
(47.69 and 42.91 mV against 47.67 and 42.90 mV, `signoff sim` of both forms of the bench on
the schematic), and a run takes about 7 s.

With the twin track instanced a window run took about 24 s, and the 200 runs of the window rows
were the largest single share of the sign-off. The sweep's time step is now capped at 5 us
instead of 2 us, which is 0.5 mV of ramp a step. At tt, with the extracted core, the edges moved
by 0.01 mV (47.657 and 42.913 mV against 47.666 and 42.926 mV) and the run took 39 s instead of
58 s on a loaded machine (``signoff sim`` of both forms of the bench from a scratch
configuration, 2026-12-21, on commit edbe8f5).

Idle currents rang with trapezoidal integration
-----------------------------------------------

With ngspice's default trapezoidal integration the bias currents rang from step to step (52 to
409 nA around 226 nA in one bias run). The configuration sets ``method=gear`` for every bench.

Active current read with a driver on
------------------------------------

The ``active`` deck had no preset on the double layer. The sleep operating point leaves E, the
summing node, VO and VREF floating, and the run started at +356 mV of residue, so MP sank current
all through the averaging window and the row read 5.63 uA against 4.47 uA at zero residue. Every
deck with an electrode now presets the double layer, and the supply measurement fails when the
mean E-pin current over its window exceeds 5 nA, which no idle electrode comes near.

Reference buffer loop with a band of positive feedback
------------------------------------------------------

Once ``phase_margin`` refused loops of the wrong sign, ``buf_stb`` failed at every corner: at
10 Hz, the bottom of the old sweep, its loop gain was -1.7e4 (``signoff sim`` of ``buf_stb`` at
tt and ff_hot, extracted core). The amplifier's shunt arm Rc
returns to VREF, and behind it the amplifier raises the tee node by about 2.4 times any move of
VREF, so the arm is a negative conductance of about 6 uS on the buffer's output. The buffer's
open-loop output resistance is far higher, so with the loop broken the VREF node has a pole in
the right half plane, and between about 0.1 Hz and 1 kHz the broken loop is positive feedback.
The old measurement read 62 deg only because it happened not to unwrap the phase.

The closed loop is stable (VREF settles in every transient bench), as Nyquist's criterion
allows: with one unstable open-loop pole, T must encircle -1 once counter-clockwise, which it
does when its phase passes +180 deg with |T| near 1.7e4. The loop sweeps now start at 1 mHz,
below every pole, and the measurement counts the encirclements against the number of unstable
open-loop poles that the bench states (one for ``buf_stb``, none for the others) and fails when
they differ. The margin is then the phase distance to the -1 point at each unity crossing,
63.9 deg for the buffer at tt on the extracted core (``tests/cases/buf_stb_tt.dat``).

Planted start-up fault read as a crash
--------------------------------------

The planted start-up slip (the kick's foot switch on EN5B) leaves the bias at its zero-current
state until leakage starts it. The start-up measurement then raised an error because the branch
never came within 10 % of its reference, and sign-off counts a run without a figure as a crash,
not as a caught fault. A bias that has not settled by the end of the run is now given the run's
length after EN (100 us) as a lower bound of its start-up time, which fails the 20 us row. The
fault now fails ``startup`` at tt and ss_cold (sign-off run of 2026-12-20).

Track bench
-----------

``track`` holds the double layer at +20 mV, runs one sample and one pulse on each side of it, and
then does the same at -20 mV in the same mismatch sample (``alterparam`` and ``reset`` in the
deck). The change of IOC from the end of the first pulse to the end of the second at both
residues gives the gain per cycle (``oc_gain``), the residue at which the straight line through
them gives no change (``oc_null``), and the change through the second pulse (``ioc_hold``). The
integrator starts preset at VDD/2 instead of running a reset, and the gap is 1 ms instead of
9.8 ms, which cut the run from 74 s to about 35 s at tt (both ``signoff sim`` of the bench, one
run each, 2026-12-21). The droop over a whole gap was read once instead, on the first version of
the bench, which ran the full 9.8 ms gap (``signoff sim`` at tt, schematic with the extracted
core, 2026-12-21): VINT fell 1 mV over 8.4 ms, which is 0.26 mV of residue in the null.

The first short version woke the macro only 590 us before the first pulse. At ss_cold the output
stage takes about 1 ms to settle after the first wake from the operating point, so the IOC held
through that pulse was still moving, and the null read -6.5 mV nominally and -16 to +18 mV over 40
mismatch samples at ss_cold in the clean-clone run of 2026-12-21 06:39 UTC. With 1.5 ms before the
first pulse it reads -0.35 mV at ss_cold, and the gap of 1 ms is long enough because a later wake
settles in about 0.6 ms.

That run also had gmin at 1e-15, as a bench that judges held charge should. Asleep, the output
stage's held gates then float on almost nothing, and in some mismatch samples the operating point
failed, ngspice's transient fallback lost the presets, and the track read as dead (IOC at full
scale before any sample). Starting from the presets without an operating point (``uic``) shifted
the stack by about 140 mV in the supply's step instead. The deck now keeps the default gmin,
whose leakage over this short cycle is under 1 mV on the stack, or 0.3 mV of null. Over 40
samples the null then lies between -6.6 and +4.8 mV at all three corners, with no fallback
(``signoff sim`` of the ``track`` bench with ``--samples 40``, 2026-12-21). The droop of the
stack over a whole gap with gmin at 1e-15 is in the pb_pi design notes. reltol is 1e-3, which
halves the run and moved no figure by more than 0.01 against 1e-4 at tt.
