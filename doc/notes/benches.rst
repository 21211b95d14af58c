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

Idle currents rang with trapezoidal integration
-----------------------------------------------

With ngspice's default trapezoidal integration the bias currents rang from step to step (52 to
409 nA around 226 nA in one bias run). The configuration sets ``method=gear`` for every bench.
