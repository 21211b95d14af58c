pb_core design notes
====================

Driver loop unstable with a plain resistor network
--------------------------------------------------

The first cut had R1 (5 MOhm) and the T-network alone around the OTA. With both drivers off
the loop was fine (88 degrees at 35 kHz), but as soon as a driver conducted, the source
follower closed a second path from VO through E and R1 back to the summing node, with a
feedback factor near 0.3 instead of 1/32. That moved the crossover to 200-500 kHz, right on
top of the summing node's own pole (about 3 MOhm against the input pair's 0.6 pF). The loop
margin came out between -10 and +6 degrees at tt with 10 uA and 80 uA in either direction, and
the gap transient rang between the two window edges.

We fixed it by compensating the network instead of slowing the OTA down. A 1 pF MIM capacitor
across R1 (C1) and a 35 fF one across the whole feedback (CF) keep R1*C1 equal to the T-network's
transresistance times CF, so the feedback ratio stays flat up to the crossover whatever the
summing node's capacitance. The margins became 55-65 degrees with a driver conducting and 88
degrees with both off (scratch run, tt, interim OTA, ideal bias and reference). The closed-loop
bandwidth with the drivers off is then set by CF against the T-network, about 33 kHz, which
still leaves the wake-up its budget.

Window edge at its slow limit
-----------------------------

A design run outside CI checked how much of the 8 ms the widest window leaves. With Rc drawn as
six units instead of four (gain about 21), the edges came to 61-67 mV at tt, 61-69 mV at ss_cold
and 59-64 mV at ff_hot, and the residue from +200 mV settled in 7.15, 7.39 and 6.80 ms
(`signoff sim` of the window and gap benches on a modified copy of the cells). The nominal design
keeps both edges near 45 mV, which settles in 5.25 ms at ss_cold.
