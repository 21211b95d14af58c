pb_smp design notes
===================

pb_smp makes the track's window signals and carries the sampled electrode voltage to the
transconductor in pb_pi. Two static CMOS gates on 5 V devices form the window and the
proportional reset, and a T-switch connects E to OUT while the window is open.

======  =========  ===============================================================
port    direction  function
======  =========  ===============================================================
E       in         working electrode
VREF    in         mid-rail reference
SMP5    in         sample request from its level shifter
PASS    in         drivers released (pb_rel), PASSB its complement
OC5     in         twin-track mode
SW5     out        window, SMP5 and PASS and OC5, with SW5B
PR5     out        proportional reset, SMP5 and PASSB and OC5, with PR5B
OUT     out        E during the window, VREF otherwise; drives only a MOS gate
======  =========  ===============================================================

Window logic
------------

Each output is a three-input NAND followed by an inverter, so the complement comes first and
the true signal one inverter later. PR5 is built from PASSB and SW5 from PASS, and pb_rel makes
PASS by inverting PASSB, so at the release PR5 falls before SW5 rises. The gap between them is
only one inverter delay (0.63 to 0.72 ns in the runs below), which is enough because both
signals go to switches in pb_pi and nothing there needs more. Every pfet has L = 1 um because
in sleep the outputs of the NANDs sit at VDD and those of the inverters at VSS.

Sample switch
-------------

E reaches OUT through two complementary pairs in series. While the window is closed, a third
pair ties their middle node to VREF, so the off-state leakage of the E side lands on VREF and
the switch towards OUT sees no voltage across it. A fourth pair holds OUT at VREF at the same
time. The transconductor then sees zero input outside the window instead of a floating gate
that keeps whatever the opening switch left on it.

OUT drives only a gate, so the on-resistance does not matter and every switch device is as
small as the kit allows (nfet W = 0.42 um, L = 0.5 um, pfet W = 0.42 um, L = 1 um). E is within
150 mV of VDD/2 whenever the window is open, and both devices of each pair conduct there at
every corner. During the pulse E swings from about 0.8 V to VDD - 0.8 V with the switch open,
which the pfets' L = 1 um covers for GIDL.

Results
-------

The figures come from a scratch testbench outside the repository, run with ``signoff sim`` on
2026-12-21 on the top as committed with the real pb_pi and pb_ioc of that date. OCEN is held at
VDDL, SMP is high for 300 us from EN rising, RST pulses for the first 10 us, the residue starts
at +20 mV (inside the IPCC's window, so no driver conducts), and EN falls after 690 us.

============================================  ========  ========  ========
figure                                        tt        ss_cold   ff_hot
============================================  ========  ========  ========
PASS after EN rising (us)                     25.6      34.8      16.7
window length t_s (us)                        274.4     265.2     283.3
PR5 falling to SW5 rising (ns)                0.65      0.72      0.63
SMP5 falling to SW5 falling (ns)              0.66      0.75      0.61
OUT - E in the window, worst (uV)             0.05      0.07      0.05
OUT - VREF after the window, worst (uV)       0.03      0.03      0.02
charge into E at SW5 rising (fC)              13        -14       -12
charge into E at SW5 falling (fC)             0.6       0.4       0.8
VREF step at SW5 falling (mV)                 2.4       2.7       2.8
============================================  ========  ========  ========

The charge at SW5 rising is the difference between runs with OCEN high and low, because the
IPCC's own release happens in the same nanoseconds. Both edges stay far inside the 0.2 nC of
the row q_smp. The VREF step recovers within about 0.1 us. The window comes out 8 us longer at
ff_hot than the nominal 275 us, because PASS comes earlier there.

With OCEN low, SW5 and PR5 stay below 1.3 mV and OUT stays on VREF.
