pb_pi design notes
==================

pb_pi is the track's integrator. A transconductor Gm compares IN, the sampled residue, with
VREF, and inside the window (SW5 high) its output current charges a stack of two MIM capacitors:
C_int from VINT to VSS holds the integral from cycle to cycle, and C_p from VP down to VINT holds
the last sample's proportional term. PR5 shorts C_p just before each window, so after the window
VP - VINT carries Gm*t_s*r/C_p and VINT has gained Gm*t_s*r/C_int. Outside the window Gm keeps
running into a dummy node held at VP by a small follower, and the stack floats on switches
that are off with both ends inside the rails.

The figures below come from block testbenches run on the schematic in a scratch folder on
2026-12-21 (UTC), outside CI. Those decks are not part of the repository and are described at
the end.

Ports
-----

=======  =========  ==========================================================
pin      direction  function
=======  =========  ==========================================================
VDD      supply     4.5 to 5.5 V
VSS      supply     ground
IN       input      sampled residue from pb_smp
VREF     input      mid-rail reference, undefined in sleep
SW5      input      window, high = VDD, with SW5B its complement
PR5      input      proportional reset before the window, with PR5B
RST5     input      integrator reset, VINT and VP to VREF, with RST5B
IB       input      50 nA sunk into the pin while awake with OCEN high, else zero
VINT     output     integral, top of C_int
VP       output     integral plus proportional, top of C_p, read by pb_ioc
=======  =========  ==========================================================

IN above VREF makes VINT and VP rise.

Transconductor
--------------

Gm is a symmetric OTA with a pfet input pair in weak inversion. The IN side's drain current is
mirrored by an nfet to sink from the output node O, and the VREF side's is mirrored twice (nfet,
then pfet) to source into O, so the output is the pair's current difference at 1:1 and
Gm = (gm/ID)*I_tail/2. There is no current cancellation and no division, so the input-referred
offset is that of the pair plus each mirror's Vth mismatch scaled by the mirror's gm over the
pair's gm. The three mirrors are long stacks held near IC 3, where their gm/ID is about half the
pair's. Cascodes on the three mirror outputs have their gates two diode drops from the rail,
which leaves the cascode sources about one Vgs from the rail, where the mirror diodes sit, so the
mirror halves see equal Vds and the systematic offset stays under 0.5 mV for VP from 1 to
VDD - 1 V (table below). A tanh pair saturates at +-I_tail, so the output current is limited to
about 12 nA whatever the residue.

======================  ==========================  ==================================================
device                  size                        reason
======================  ==========================  ==================================================
IB diode XMB            4 x (W=1, L=2x20)           50 nA in four units near IC 1
bias copies             W=1, L=2x20, one unit each  12.5 nA tail and cascode branches, copies within a few percent
input pair XM1, XM2     pfet W=16 L=16              256 um2 a side for the offset, weak inversion at 6 nA
nfet mirrors XN1, XN2   W=0.5, L=4x20 stacks        gm/ID about 11 at 6 nA, so their mismatch counts half
pfet mirror XP3         W=0.5, L=2x20 stacks        same, with the pfet's lower mobility
cascodes XN1K, XN2K     nfet W=1 L=8                small, only set Vds
cascode XP3K            pfet W=2 L=8                small, only set Vds
======================  ==========================  ==================================================

Measured Gm with the window open and VP held by a source (bench gmdc,
``signoff sim /tmp/h_pi/h_pi.toml gmdc --corner CORNER``, IB an ideal 50 nA):

=========  ============  ===============================  =================  ===========
corner     Gm at +-5 mV  Gm at +-30 mV over Gm at +-5 mV  offset, VP 1 to    I at +-150 mV
                                                          3.5 V
=========  ============  ===============================  =================  ===========
tt         138.5 nS      0.969                            -0.14 to +0.10 mV  +-11.9 nA
ss_cold    145.3 nS      0.965                            -0.04 to +0.33 mV  +-11.9 nA
ff_hot     128.3 nS      0.974                            -0.64 to -0.35 mV  +-11.8 nA
=========  ============  ===============================  =================  ===========

At VP = 4.5 V the offset is +1.3 mV at tt and +0.26 mV at ff_hot (VDD - 1 V there). At ss_cold
4.5 V is VDD itself, the source cascode runs out of room and Gm halves.
With pb_bias in place of the ideal source the tail is a PTAT current, which should take out
most of the 1/T in Gm, but that was not run.

Output steering
---------------

Gm's output must reach the stack only in the window. A switch on the input alone would leave Gm
integrating the held input for the rest of the gap, and an output simply left open would drift to
a rail and bring its capacitance times that step back to the stack at the next window. Here O is
steered by two equal transmission gates (W=0.42 L=1 each half, driven in antiphase by SW5 and
SW5B) either to VP or to D, the output of a five-transistor nfet follower of VP with a 25 nA
tail, enough to absorb Gm's full 12 nA. The charge that the stack switch leaves on O when it
opens goes to the follower, and the dummy switch leaves about the same on O when it opens at the
next window's start, which then joins the stack, so the two cancel. The follower's own offset
lands on the stack only times the 20 fF of O.

The sensitivity of the null to charge is Q/(Gm*t_s). With Gm*t_s = 138.5 nS * 270 us = 37 pC/V,
1 fC of net charge per cycle moves the null by 0.027 mV, and 10 fF stepped by 1 V by 0.27 mV.
Switch charge is therefore a small term here, and the term that counts is Gm's offset.

Stack, proportional reset and reset
-----------------------------------

C_int is four MIM units of 33.9 um by 33.9 um (9.30 pF with 2 fF/um2 and 0.19 fF/um of
perimeter) and C_p one unit of 27.6 um (1.545 pF), a ratio of 6.0. Both have their bottom plate
(met3) on the lower node, so C_p's bottom-plate parasitic adds to C_int and nothing sits on VP
but switch junctions, the follower's gate and the wire.

PR5 shorts VP to VINT with a minimum transmission gate. Both of its ends sit well inside the
rails whenever it is off, so neither half ever sees Vgs at zero. Shorting C_p leaves VINT where it
was, apart from the charge of VP's own parasitic capacitance times VP - VINT, which is part of the
measured gains.

RST5 connects VINT to VREF through a pfet alone (W=2 L=1) and VP to VINT through a transmission
gate. VREF is undefined in sleep and can rest near VSS, where an nfet to VINT would leak at Vgs
zero across the whole of VINT, while the pfet's gate at VDD keeps it off for any VREF below VDD.
RST5 does not toggle in normal operation, so this switch's charge is spent once per reset. After
the bench's 8 us reset VINT ends within 0.6 mV of VREF at every corner. If VREF could float up to
VDD in sleep this pfet would leak instead. pb_vref's buffer leaves VREF high-impedance in sleep,
and that case was not simulated.

Gains
-----

Over one window of length t_s with the residue r held, Gm puts Q = Gm*r*t_s into VP. C_p and C_int
are in series from VP to VSS, so the same Q lands on both:

    dVINT = Gm*t_s*r/C_int,   d(VP - VINT) = Gm*t_s*r/C_p

pb_ioc turns VP - VREF into IOC with G2 = 40 nS, and 1 nA of IOC through one cathodic phase moves
the residue by 0.33 mV (330e3 V/A), so

    Ki = G2*330e3*Gm*t_s/C_int,   Kp = G2*330e3*Gm*t_s/C_p

With Gm = 138.5 nS, t_s = 270 us, C_int = 9.30 pF and C_p = 1.545 pF this gives
Gm*t_s/C_int = 4.02, Gm*t_s/C_p = 24.2, Ki = 0.0531 and Kp = 0.319. The transient below measures
0.0507 and 0.306 at tt, about 4 % less: Gm's chord at 20 mV is 1.4 % below its small-signal
value, and VP's parasitic capacitance (switch junctions, the follower's gate, wire) takes a share
of Q as VP moves by both terms. Kp/Ki = C_int/C_p = 6.0 at every corner by construction. The
design values are Ki = 0.05 and Kp = 0.3 with 1.06 nA of IOC change per mV per cycle. The gains
per corner follow Gm times the MIM's corner, as in the table below.

Both gains scale as 1/Cdl. The loop r(k+1) = r(k) + m - Ki*(r(1) + ... + r(k)) - Kp*r(k) has the
characteristic polynomial z^2 - (2 - Ki - Kp)z + (1 - Kp). Its roots with the gains measured at
each corner (tt 0.0507 and 0.3058, ss_cold 0.0475 and 0.2862, ff_hot 0.0530 and 0.3201 on 2.2 uF):

=========  =========================  =========================  =========================
Cdl        tt                         ss_cold                    ff_hot
=========  =========================  =========================  =========================
1.1 uF     0.804, 0.483               0.794, 0.539               0.809, 0.445
2.2 uF     0.822 +- 0.138j (0.833)    0.833 +- 0.140j (0.845)    0.813 +- 0.135j (0.825)
4.4 uF     0.911 +- 0.132j (0.920)    0.917 +- 0.130j (0.926)    0.907 +- 0.133j (0.917)
=========  =========================  =========================  =========================

The magnitude is in parentheses for complex pairs. Every pole is inside the unit circle. On
2.2 uF the slowest decays by a factor of 0.83 a cycle, about 5 cycles a time constant, and on
4.4 uF by 0.92, about 12 cycles.

Results
-------

The cycle bench (cyc, ``signoff sim /tmp/h_pi/h_pi.toml cyc --corner CORNER``, and with
``--samples 40`` for mismatch, all on 2026-12-21) resets the stack, runs one 10 ms cycle with
IN = VREF + 20 mV and one with VREF - 20 mV, and measures each window's dVINT and d(VP - VINT)
and VINT's change over each whole cycle (window, rest of the gap, 210 us of sleep, next PR5). The
null is the residue at which the whole-cycle change is zero, interpolated between the two.

=========  ==============  ==============  ========  ========  =============  ========
corner     dVINT +-20 mV   d(VP-VINT)      Ki        Kp        IOC per mV     null
                           +-20 mV                             per cycle
=========  ==============  ==============  ========  ========  =============  ========
tt         +72.6, -81.1 mV +438, -489 mV   0.0507    0.306     1.08 nA        +1.08 mV
ss_cold    +68.0, -76.1 mV +409, -458 mV   0.0475    0.286     1.01 nA        +1.11 mV
ff_hot     +77.7, -83.0 mV +469, -501 mV   0.0530    0.320     1.13 nA        +0.67 mV
=========  ==============  ==============  ========  ========  =============  ========

Over 40 fixed-seed mismatch samples at each corner:

=========  ===================  ===========  ===================  ===================
corner     null                 null sigma   Ki                   Kp
=========  ===================  ===========  ===================  ===================
tt         -2.62 to +5.53 mV    2.37 mV      0.0470 to 0.0543     0.283 to 0.327
ss_cold    -2.67 to +5.45 mV    2.32 mV      0.0439 to 0.0510     0.264 to 0.307
ff_hot     -3.49 to +5.25 mV    2.47 mV      0.0495 to 0.0564     0.298 to 0.340
=========  ===================  ===========  ===================  ===================

The null's mean sits 1.0 to 1.5 mV above zero at every corner, while Gm's static offset is
under 0.5 mV. Two things make up the difference. The first cycle starts cold from the bench's
operating point and loses 3.6 mV of VINT at zero residue, against 1.7 mV in a cycle that wakes
from a 210 us sleep (cyc with ``--at ra=0 --at rb=0`` at tt), so the figures above read about
0.25 mV high. The steady loss of 1.7 mV is a transient at the window's opening, about -16 fC
within the first 20 us, so a steady null of +0.45 mV at tt. It does not come from the bias
returning late: with the bias back only 6 us before the window (bench late, ``--at tib=24u`` by
default) the null is +1.05 mV at tt, +1.13 mV at ss_cold and +0.98 mV at ff_hot, and Ki falls by
5 % (0.0483, 0.0452 and 0.0497) because Gm is still settling. We have not traced the window
transient further. At 37 pC/V of Gm*t_s it costs less than 0.5 mV.

Droop and supply
----------------

The hold bench (``signoff sim /tmp/h_pi/h_pi.toml hold --corner ff_hot --at r=...``,
``.option gmin=1e-15``) integrates one window at r = +-40 mV from reset, which leaves VP about
0.9 V from VINT, and then holds through the rest of a 10 ms gap with one 210 us sleep, VREF
pulled to VSS in sleep and IB at zero.

==============================  ===============  ===============
case at ff_hot                  dVINT in 10 ms   dVP in 10 ms
==============================  ===============  ===============
r = +40 mV, VP 3.82 V           -0.10 mV         -0.48 mV
r = -40 mV, VP 1.64 V           -0.08 mV         -0.35 mV
r = +40 mV, asleep 9.7 ms       -0.10 mV         -0.48 mV
r = -40 mV, asleep 9.7 ms       -0.08 mV         -0.35 mV
==============================  ===============  ===============

In the long sleep VP sits 0.5 to 0.7 mV above its held value and comes back at the wake, a capacitive
shift of the follower's gate with its bias gone. That matters to pb_ioc, which reads VP during the
pulse.

The supply from VDD is 88.9 nA awake at tt (88.3 nA at ss_cold, 90.0 nA at ff_hot, 83.6 to
93.9 nA over the tt samples). Asleep the bench's IB pin is left to an ideal source at zero, so
the mirror gates discharge through their own diodes and the current decays as about 1/t:
1.2 nA averaged over the last 140 us of a 210 us sleep, and 17 pA after 9.6 ms asleep at ff_hot.
In the macro pb_bias pulls its outputs to VSS in sleep, which stops it at once.

Gain over the corners
---------------------

Every bias current in the macro comes from pb_bias's beta multiplier, so I_B goes as
n*UT*ln(K)/R. With the pair in weak inversion Gm = I_tail/(2*n*UT) goes as 1/R, pb_ioc's G2 is
set mostly by its res_high_po degeneration and goes as 1/R as well, and the loop gain goes as
t_s/(R^2*C). The kit's res_high_po corners are 325 +45/-48 ohm per square (R_ss/R_ff about 1.34
with temperature) and MIM's are +-11.5 %, which spreads the gain per cycle over the sign-off
corners by about 2.2, against the 1.86 that the row ``oc_gain`` allows (0.742 to 1.378 nA/mV
around the design value of 1.06). The row therefore misses at ss_cold and at ff_hot and stands
in the pending list. Centring cannot help, because any change of the design value that brings
one corner in takes the other further out.

Four designs of the pair were run on the track bench with the whole circuit and the real bias
(``signoff sim signoff/padbalancer.toml track --corner CORNER --samples 0``, schematic of every
block but the core, 2026-12-21). Only the first is in the design.

========================================================  =========  =========  =========
pair                                                      tt         ss_cold    ff_hot
========================================================  =========  =========  =========
pfet W=16 L=16, weak inversion, 12.5 nA tail (the design)  1.01       0.70       1.60
pfet W=1 L=4x20, strong inversion, 50 nA tail              1.02       0.745      1.47
pfet W=0.5 L=4x20, deeper inversion, 100 nA tail           not run    0.735      1.45
nfet W=0.5 L=6x20, pfet mirrors first, 50 nA tail          not run    0.730      1.43
========================================================  =========  =========  =========

Figures are oc_gain in nA/mV. In strong inversion gm = sqrt(2*mu*Cox*(W/L)*I) goes as the root
of the bias current and gains from the higher mobility cold, so Gm went from R^-1 to about
R^-0.55 and the spread from 2.29 to 1.97, still above 1.86. Deeper inversion lost to mobility
degradation what it gained, and the nfet pair gave the same spread. The strong pair also drew
240 nA instead of 89 nA, moved the ss_cold null from -4.3 to -6.2 mV between two runs of the
same sample, and in one of two mismatch samples at ss_cold left IOC still over both residues.
With those unexplained it was not taken into the design. A remedy has to make one of the two
transconductances free of R, for example a pair whose overdrive is set by I_B through a local
resistor, or an output stage whose G2 does not rest on a resistor. Neither has been built.

With pb_pi drawn and extracted the design reads 0.96, 0.66 and 1.50 nA/mV at tt, ss_cold and
ff_hot, a spread of 2.27 (sign-off run of 2026-12-21 10:54 UTC on commit 0698eed). The layout's
extra C_p costs the same 5 % at every corner, as the Layout section explains.

Testbenches
-----------

Every bench drives the ports from sources with 10 ns edges and VDD logic levels, feeds IB from
an ideal 50 nA source that falls to zero 20 ns after EN would and returns 11 us after the wake,
and pulls VREF to VSS over 5 us in sleep. IN is VREF plus the residue. PR5 is high from 12 to
29.9 us after EN and SW5 from 30 to 300 us (t_s = 270 us).

=========  ======================================================================
bench      what it measures
=========  ======================================================================
gmdc       DC sweep of IN +-160 mV with the window open and VP held at 1 to 4.5 V
cyc        reset, two 10 ms cycles at ra and rb (default +-20 mV), gains, null, supply
hold       one window from reset at r, then 10 ms of hold, asleep from ts (default 9.79 ms)
late       cyc with the bias returning tib after EN (24 us, 6 us before the window)
=========  ======================================================================

Not run: the block with pb_bias, pb_smp and pb_ioc around it, VREF floating in sleep rather than
pulled to VSS, noise, the window length other than 270 us, mismatch on the hold bench, and any
layout.

Design failures met
-------------------

The first cut had plain nfet and pfet mirrors (W=1 L=20) without cascodes. The output sat at VP
while the mirror diodes sat one Vgs from their rails, and the Vds difference gave -4.4 mV of
offset at VP = 2.5 V, moving 2.8 mV per volt of VP. Self-cascoded mirrors (wide uppers on the
same gate) brought it to -1.7 mV, and cascodes biased so that their sources sit one Vgs from the
rail brought it under 0.5 mV everywhere in range.

The self-cascoded mirrors had about 0.6 pF on each gate node. After every wake they slewed back at
6 nA for tens of us, and the first window after start-up opened into a Gm still far from its final current: VP
fell 67 mV in its first 70 us at zero residue. The uppers were removed.

Short mirrors (W=1 L=8) then settled fast but their mismatch, at a gm/ID close to the pair's,
gave a null of -11.6 to +13.0 mV over 40 samples at tt (sigma 6.5 mV). The mirrors became long
stacks near IC 3 and the pair grew from W=8 L=8 to W=16 L=16, which gave sigma 2.4 mV.

Stacking the bias units left the follower's tail and the cascode branches on the old short
devices, at ten times the intended ratio, and the awake supply rose to 340 nA. Every copy of IB
is now the same unit.

A 0.2 pF capacitor on D, meant to hold O near VP through sleep, slowed the follower so much that
D was still 23 mV off VP when the window opened, and the follower's bias decays through sleep
anyway. It was removed.

The reset pfet to VREF at W=0.42 left VINT 280 mV short of VREF after an 8 us reset at ss_cold.
It is now W=2.

The follower's input devices were first W=4 L=8 for a low offset. Through a 9.5 ms sleep their
93 fF of gate on VP moved VP by +11.7 mV as their bias collapsed, back again at the wake. At W=1
L=2 the shift is 0.7 mV, and the follower's larger offset costs nothing measurable.

Layout
------

The cell is drawn flat by ``layout/pb_pi.py`` into ``build/gds/pb_pi.gds`` (``make layout``),
with the device primitives it shares with pb_core in ``layout/devices.py``. It measures
102.1 um by 129.9 um, 13,263 um2, and more than half of that is the stack. The picture is
``doc/pb_pi_layout.png``.

The four C_int units sit at the bottom in two rows on one met3 plate tied to VSS, with their
met4 top plates meshed. C_p sits to their right on its own met3 plate, which is VINT and also
receives C_int's top plates through a column of via3 left of C_p's capm. The transistors are
placed above the VSS rail in bands. From the bottom these are the bias block, the two nfet mirror
stacks, the small nfets (cascodes, follower and switches), the small pfets, the input pair, and
the pfet bias and mirror stacks under the VDD rail. The n-well takes everything from the small
pfets up, with n-taps under the pair, between the two top blocks and along the top. Nets that
pass between bands run on met3 tracks in a channel along the left edge. VINT leaves the switch
rows on met3 and VP on met4, both straight down the right side onto C_p. IN, VREF and IB have
their pins on the left edge, the six switch controls on the right edge, and VINT and VP on their
risers.

Matching is drawn only where the circuit needs it:

* XM1 and XM2 are each two W=8 L=16 units in a common centroid, D A B D in the upper row over
  D B A D in the lower one (A is XM1, B is XM2, D a dummy tied to its neighbouring drain). The
  rows mirror each other, so both VREF contacts face the gap between them and share one met1
  plate there, while IN is contacted on the outer sides. A1 and A2 each get one long and one
  short drain line to the channel, and the extraction gives both 64.7 fF.
* Every copy of IB (XMBA/XMBB, XMBPA/XMBPB, XMCNA/XMCNB, XBTA/XBTB) is drawn in one block of four
  rows under the same four L=20 gates, and the three copies of PB share two L=20 gates in the
  same way.
* Each mirror stack shares its gates with its diode stack in the next row: XN1 with XN1O, XN2
  with XN2O and XP3 with XP3O. The cascodes XN1K and XN2K share one gate with XMCN1, and XP3K
  shares one with XMCP2.

The nfet and pfet switch rows are drawn with their strips in line, so that D, O, VP and VINT each
cross the well edge on a single met1 strip. XRSV sits above the pfet row on a continuation of
its RST5B gate. LVS merges the two W=8 units of each input device into W=16, so the schematic
keeps XM1 and XM2 as they were. The only schematic edit is the removal of the five wire-estimate
capacitors (CWO, CWD, CWT, CWVP and CWVINT). LVS refuses ideal elements, and the extraction now
supplies that wiring.

Sign-off (``signoff run signoff/pb_pi.toml``, 2026-12-21, 14 s) ends SIGNOFF PASS with DRC clean
in KLayout's and Magic's decks, LVS matched, and the row below met on the extracted netlist. It
also runs one planted fault, ``tests/faults/pi_reset_source_open.patch``, which leaves XRSV's
source unconnected. LVS catches it.

The row ``pi_window_gain`` (bench ``benches/pi_gain.sp``) runs two copies of the cell side by
side. Both stacks start at VREF, each copy has its own 50 nA bias source, IN is VREF + 20 mV on
one and VREF - 20 mV on the other, PR5 is high from 5 to 25 us and the window runs from 30 to
310 us. The figure is the difference of the two changes of VP over the window, divided by 40 mV.
The charge Gm*r*t_s enters VP and sees C_p and C_int in series, so the design value is
Gm*t_s*(1/C_int + 1/C_p). With Gm = 138.5 nS from the Transconductor section, t_s = 280 us,
C_int = 9.28 pF and C_p = 1.54 pF (the tt MIM model, which takes 25 nm off a unit's width and
length),
this gives 29.3 V/V. The limits are 20.5 to 38.1 V/V, 30 % either side of that.

=========  =======================  ===================================  =================
corner     schematic, gain          extracted layout, dVP at +20 mV      extracted layout,
                                    and -20 mV                           gain
=========  =======================  ===================================  =================
tt         28.79 V/V                +545.7 mV, -546.6 mV                 27.31 V/V
ss_cold    26.87 V/V                +510.1 mV, -514.8 mV                 25.62 V/V
ff_hot     30.21 V/V                +581.6 mV, -556.9 mV                 28.46 V/V
=========  =======================  ===================================  =================

The schematic column comes from ``signoff sim signoff/pb_pi.toml pi_gain --corner CORNER
--schematic`` and the layout columns from the sign-off run above, both on 2026-12-21. The
extracted layout reads 5 % below the schematic at tt. Most of that is 68 fF from VP to VINT that
Magic counts as met4 over met3 (0.084 fF/um2) across C_p's whole top plate, in addition to the
MIM device itself, which adds 4.4 % to C_p. The C_int units get the same treatment, which
accounts for most of the 0.43 pF the extraction puts from VINT to VSS. Because capm lies between
the two metals at the top plate's potential, this coupling is probably overstated, but the row
keeps it. The real wiring is small: about 14 fF from VP to other nets, 9.5 fF on O and 10.5 fF on
D. The extraction's total, ``pb_pi.wiring_fF``, is 1219 fF, and most of it is this MIM overlap.

Three traps were met on the way. Tap pieces drawn 0.4 um apart leave their implants 0.15 um
apart, which fails nsdm.1 and psdm.1, so the implant is drawn across each gap. A via stack whose
met3 pad stands alone at 0.4 by 0.4 um fails the met3 minimum area of 0.24 um2, so VP's stack is
0.5 by 0.6 um. LVS refused the schematic while it still held the CW capacitors.

Not run on the layout alone: mismatch samples, rc extraction and antenna rules. The top-level
benches of ``signoff/padbalancer.toml`` simulate pb_pi's extraction since pb_pi has its layout
key there. The track bench's gain at tt then fell from 1.01 to 0.96 nA/mV, as the C_p overlap
above predicts (``signoff sim signoff/padbalancer.toml track --corner tt --samples 0``, run on
2026-12-21 on the tree of this change).
