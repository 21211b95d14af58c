pb_ioc design notes
===================

pb_ioc turns the track's held voltage VP into the correction current IOC = G2 (VP - VREF), with
G2 = 40 nS, positive out of the pin. It keeps that current through every sleep, when the bias is
gone, by holding the gates of its two output devices on capacitors.

A degenerated pfet pair compares VP with VREF. The VP side's current is pushed into node X and
a copy of the VREF side's current is pulled out of it, so the net current at X is
G2 (VREF - VP). A class AB split (XMCN and XMCP, biased by a stack) sends that net current either
up through the source side's diode XMDP or down through the sink side's diode XMDN. XMOP and XMON
mirror the diodes onto the pin. Both output devices idle near 10 nA and the one that is not
needed falls to a few nA, so asleep the block draws hardly more than the current it sources.

When EN5 falls, XSWP and XSWN open and leave GP and GN on 4 pF each. The output devices sit on
source resistors, so a millivolt on a held gate moves IOC by a fraction of a nA. With OC5 low,
the gates are parked at the rails and the bias is shorted.

Ports
-----

=====  ====================================================================================
port   function
=====  ====================================================================================
VDD    supply, 4.5 to 5.5 V
VSS    ground
VP     held voltage from pb_pi (a capacitor node, drawn on by gate capacitance only)
VREF   mid-rail reference
IB     50 nA sunk into the pin while EN5 and OC5 are high, zero otherwise
EN5    high while awake, 5 V logic
EN5B   inverse of EN5
OC5    high in twin-track mode, 5 V logic, static
OC5B   inverse of OC5
IOC    correction current, positive out of the pin, pin between 0.3 and 1.5 V
=====  ====================================================================================

Transconductor
--------------

A degenerated pair saturates when one side has taken the whole tail, at an input of about
IOC_fs / G2, so 60 nA of full scale at 40 nS puts 1.5 V across the degeneration. That drop has to
fit between the source of the VREF side and the rail at 4.5 V, with VREF at 2.25 V. An nfet pair
with its body on VSS has about 1.3 V of Vgs at this current with its source near 1.3 V (gm/ID
tables, mid condition, ss), which leaves some 0.8 V and caps the negative full scale near 45 nA
at ss_cold. We use a pfet pair instead, each device in its own well tied to its source, so there
is no body effect, and two tails with the degeneration between the sources. The VREF side's
source then sits near VREF + 1 V, and the other source can rise about 1.2 V more at ss_cold
before its tail leaves saturation. At VP - VREF = 2 V the VP side's source reaches 4.44 V of the
4.5 V supply at ss_cold (4.85 V of 5 V at tt), so the positive full scale there (54 nA) is set by
that headroom, and otherwise by the tail current.

G2 = 2 / (R + 2/gm). The pair runs in weak inversion at 31 nA a side, so 2/gm is about 2.4 MOhm,
and R is 47.4 mm of res_high_po_0p35 (47.6 MOhm). One unit reads 100.5 kOhm at tt,
109.2 kOhm at ss_cold and 90.7 kOhm at ff_hot (``rprobe`` deck, two units in series), which
gives the spread of G2 below. The gm term
makes IOC compress by about 1 % at 1 V.

The net current at X is split by a class AB pair. The stack (XMQ, XMSN, XMSP, XMSD) puts one nfet
and one pfet gate drop between VGN and VGP, and XMCN and XMCP, the same sizes with their sources
on X, copy the stack's current when nothing flows. X sits on Y (1.52 V at tt) at VP = VREF and
moves by 0.17 V over the whole input range, so the pair's drain and XMNB1 stay saturated. The
split needs no matching to be exact, because every nA of net current leaves X through one of the
two devices. The stack was sized for 4 nA, but the output idles near 10 nA a side (the asleep
supply at IOC = 1 nA below). We have not traced the difference, and it costs nothing against the
30 nA allowed asleep.

Sizes
-----

=================  ==============  ==================================================================
device             size (um)       reason
=================  ==============  ==================================================================
XMB                W=4 L=8         diode for the 50 nA input, weak inversion
XRF1-10, XCF       1 MOhm, 2 pF    2 us filter against the collapse and the start-up surge
XMX                W=2.5 L=8       31 nA into the pfet bias diode
XMPD, XMTA, XMTB   W=2 L=8         pfet bias and the two 31 nA tails, long for matching
XMPA, XMPB         W=8 L=2         weak inversion for a low Vsg, own wells tied to the sources
XRD1-79            47.6 MOhm       degeneration between the sources, sets G2
XMNB, XMNB1        W=2 L=8         copy of the VREF side's current out of X
XMQ                W=0.5 L=16      stack current, sized for 4 nA
XMSN, XMSP, XMSD   W=2 L=2         stack, the same sizes as the split pair
XMCN, XMCP         W=2 L=2         class AB split, weak inversion
XMDP, XMOP         W=4 L=4         source mirror, 5 MOhm (50 units) under each
XMDN, XMON         W=4 L=4         sink mirror, 2 MOhm (20 units) under each
XSWP               W=0.5 L=1       pfet hold switch for GP, which sits near VDD - 1.5 V
XSWN               W=0.5 L=0.5     nfet hold switch for GN, short for less channel charge
XCHP, XCHN         45 x 45 MIM     4 pF on each held gate, GP to VDD and GN to VSS
XPKP, XPKN         L=1, L=2        park the gates with OC5 low, XPKN long for less leakage of GN
XPKT, XPKB         W=0.5 L=1       short the bias with OC5 low
=================  ==============  ==================================================================

The sink side's resistor is the smaller one because XMON must stay saturated at full scale with
the pin at 0.3 V. At 60 nA, 2 MOhm takes 0.12 V and leaves XMON about 0.18 V. The source side has
several volts to spare and takes 5 MOhm.

Hold and its error budget
-------------------------

The switches are off 5 to 7 ns after EN5 starts to fall, when EN5B has passed GP - |Vtp| and EN5
has fallen below GN + Vtn. Until then nothing on the held gates can move fast. Even with the whole
62 nA of tail current gone at once, 4 pF slews by 15 uV per ns, and the 2 us filter keeps the
tails almost untouched for the first tens of ns anyway. A deck that also shorts IB to VSS as EN5
falls (pb_bias's own sleep pull-down) gives the same hold errors to within 2 pA.

What is left is the switches' charge and the leakage over the pulse.

============================  =======================  =====================================
term                          estimate                 effect at 40 nA
============================  =======================  =====================================
sensitivity, source side      1 / (5 MOhm + 1/gm)      0.17 nA per mV on GP
sensitivity, sink side        1 / (2 MOhm + 1/gm)      0.35 nA per mV on GN
channel charge and overlap    about 1.5 fC on 4 pF     0.4 mV, 0.07 nA (GP) or 0.14 nA (GN)
leakage of a held gate        about 1 pA at 70 C       0.05 mV in 220 us, under 0.02 nA
============================  =======================  =====================================

Both switches take charge off the gate they leave, so the source side's error comes out
negative and the sink side's positive. The measured errors (below) match the charge terms, and
the change between 200 and 220 us after EN5 falls is under 2 pA at every corner.

Figures
-------

Every figure comes from block testbenches on the schematic, run on 2026-12-21 with a scratch
sign-off configuration of kind models that lists pb_ioc and the project's three corners
(``signoff sim CONFIG BENCH --corner CORNER`` from the repository). The decks and the
configuration are not part of the repository. In every deck VP and VREF come from sources
(VREF = VDD/2), EN5, EN5B, OC5 and OC5B are 5 V logic with 10 ns edges, IB is a 50 nA source
that falls to zero in 10 ns from the start of EN5's fall and returns 3 us after EN5 rises, and
the pin is held by a source at 0.9 V unless noted. The hold decks use ``.option gmin=1e-15``.

The ``dc`` deck sweeps VP - VREF from -2 to 2 V with the pin at 0.3, 0.9 and 1.5 V. G2 is the
slope between -1 and 1 V, linearity is the largest departure from that line in the same range,
and full scale is IOC at 2 V either side.

=================================  ===========  ===========  ===========
figure                             tt           ss_cold      ff_hot
=================================  ===========  ===========  ===========
G2, pin at 0.9 V                   40.66 nS     37.69 nS     44.47 nS
G2 against 40 nS                   +1.7 %       -5.8 %       +11.2 %
G2, pin at 0.3 V and 1.5 V         40.63, 40.64 37.62, 37.68 44.54, 44.39
small-signal G2 at VP = VREF       41.21 nS     38.05 nS     45.34 nS
departure from the line, +-1 V     0.33 nA      0.26 nA      0.42 nA
IOC at +1 V and -1 V               41.6, -39.7  38.6, -36.8  45.6, -43.4
full scale, pin at 0.3 V           64.0, -66.7  54.7, -54.3  69.8, -71.9
full scale, pin at 0.9 V           63.6, -67.5  54.5, -54.9  69.0, -72.8
full scale, pin at 1.5 V           63.4, -67.6  54.3, -55.0  68.6, -73.0
offset at VP = VREF                1.16 nA      1.14 nA      1.33 nA
supply less IOC sourced, at 0 V    128 nA       123 nA       134 nA
same at +1 V and at full scale     152, 171 nA  145, 153 nA  161, 182 nA
=================================  ===========  ===========  ===========

The ``hold`` deck runs three copies at VP - VREF of +1, 0 and -1 V. They are awake for 300 us,
asleep from 300 to 530 us, and awake again until 700 us. The hold error is IOC 200 us after EN5
falls minus IOC 1 us before, the glitch is the largest departure from that value in the first
5 us of sleep, and the asleep supply is read 150 us into the sleep, less the IOC sourced.

=================================  ======================  ======================  ======================
figure                             tt                      ss_cold                 ff_hot
=================================  ======================  ======================  ======================
IOC before sleep                   41.6, 1.16, -39.7 nA    38.6, 1.13, -36.8 nA    45.6, 1.32, -43.4 nA
hold error after 200 us            -0.065, 0.007, 0.142    -0.028, 0.014, 0.096    -0.121, 0.000, 0.223
hold error after 220 us            -0.065, 0.007, 0.142    -0.028, 0.014, 0.096    -0.121, 0.001, 0.225
glitch as EN5 falls                0.71, 0.38, 0.21 nA     0.53, 0.33, 0.16 nA     0.92, 0.43, 0.27 nA
asleep, supply less IOC sourced    8.3, 12.5, 4.3 nA       9.2, 12.4, 4.3 nA       7.6, 12.5, 4.2 nA
=================================  ======================  ======================  ======================

The ``holdfast`` deck is the same with IB also shorted to VSS by a switch on EN5B. Its hold
errors are within 2 pA of the table, and its asleep supply is lower (4.6, 10.0 and 1.9 nA at tt,
9.8 nA at most at any corner) because the bias diode no longer leaks into the tails.

With 10 mismatch samples of the ``hold`` deck at ff_hot (``--samples 10``), the hold errors span
-0.134 to -0.111, -0.013 to 0.022 and 0.213 to 0.237 nA, the asleep supply less IOC is 15.4 nA at
most, the awake supply less IOC 177 nA at most, and the offset at VP = VREF runs from -1.3 to
5.9 nA.

The ``probe`` deck prints the internal nodes at VP - VREF of -2 to 2 V in 1 V steps (tt and
ss_cold), which gives the node voltages quoted above.

The ``off`` deck holds OC5 low with IB at zero, VP - VREF at +1 and -1 V, and a third copy that
still receives 50 nA on IB. At every corner IOC stays under 0.1 pA and the supply under 1.3 pA,
awake and asleep, the third copy included.

Charge drawn from VP: the pair's gate charge moves when the tails collapse. At the sleep edge
the VP source delivers 5.3 fC at tt and 6.5 fC at ff_hot (at +1 V, less at 0 and -1 V), and it
takes the same charge back at wake. The net over a whole cycle is under 0.01 fC.

Wake
----

At wake the switches close while the bias is still absent, so each held gate meets its diode
with no current in it. The diode pulls the gate towards the rail, and IOC dips by up to 25 nA
before the bias returns and the diodes pull the gates back through 4 pF. IOC is back within
1 nA of its value before the sleep 71 to 134 us after EN5 rises at +-40 nA (immediately at 0), and
within 0.1 nA after about 100 to 170 us (``hold`` deck, all three corners). This is well inside a
gap, and the stimulator does not use IOC until the next cathodic phase. Closing the switches only
once the bias is back would remove the dip.

Design failures
---------------

Hold error at ff_hot near the limit. The first cut held each gate on 2 pF, with the nfet switch
at L=1 and the nfet park device at L=1. At -43 nA the ``hold`` deck read 0.85 nA at ff_hot after
200 us, most of it a step at the switch's opening (XSWN's channel charge on GN, where the sink
side's 2 MOhm leaves the highest sensitivity) and 0.12 nA of drift from GN's leakage. The gates
now carry 4 pF each, XSWN is L=0.5 and XPKN is L=2. The same deck reads 0.22 nA.

Not run
-------

- Mismatch over 40 samples, and mismatch of the ``dc`` deck at ss_cold and ff_hot. Two samples
  of the ``dc`` deck at tt read G2 at 42.2 nS and the offset at -0.3 and 6.8 nA.
- The hold with the pin at 0.3 or 1.5 V, and with VP floating on its capacitors rather than
  driven by a source.
- Any run inside the whole macro, with pb_bias's real IB, its start-up surge or pb_pi's VP.
- Supply ramps and VDDL loss with OC5 high.
- Layout. The degeneration alone is 47.4 mm of poly, which will dominate the block's area.

Resistor units
--------------

The block was first written with every chain in the core's 100 um unit, 624 units in all. Every
whole-circuit bench simulates the block, also with OCEN low, and those units made the window
bench at tt take 22.5 s against 18.7 s with the chains in long units (one run each, alone on
the machine, 2026-12-21). The chains now use 600 um units for the degeneration (79) and 500 um
units elsewhere, with the same total length. They carry DC only, so their distributed
capacitance does not matter here, and G2, full scale and the hold read as before within 1.5 %
on the track bench at tt (``signoff sim signoff/padbalancer.toml track``).


IOC while the macro wakes
-------------------------

IOC is held only while EN is low. When EN rises, the hold switches close onto a bias that is
still starting, VREF rings, and PR5 resets VP to V_int. In the transistor run of the twin record
at tt (``make twin``, cathodic phase 1.2 times the anodic, gap 30, on 2026-12-21 from commit
4cb280f) IOC held -18.2 nA through the pulse, spiked to -47 nA for a few nanoseconds as the
switches closed, rose to about -5 nA 45 us after EN, and was back near -18 nA by 200 us. The
stimulator reads IOC only during its cathodic phase, when EN is low, so no row holds this, and
the behavioural model does not show it.
