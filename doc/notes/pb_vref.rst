pb_vref design notes
====================

The figures below come from block testbenches run on the schematic during design, outside CI.
Those decks are not part of the repository, and the whole circuit is held by the sign-off benches.

This is the first sizing of the reference that did not work, with the cause and the fix that is now
in the cell.

Buffer phase margin with the real load
--------------------------------------

Without a capacitor on MID the buffer's phase margin was 43.6 deg at ff_hot with the shunt arm's
far end at VDD/2 + 0.5 V. MID is a 2.5 MOhm node, and at 1 MHz the buffer's own input pair drags it
along through the tail node, so the loop loses gain and phase. Sinking the arm's 0.5 uA also lowers
the gm of XM6. A 0.25 pF MIM capacitor from MID to VSS brings the worst case to 48.9 deg and slows
the wake-up by about 2 us.
