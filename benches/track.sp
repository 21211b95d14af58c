* track: one sample of a held residue and the change of IOC over the cycle, twin-track mode
.include cells/pb_vref.spice
.include cells/padbalancer.spice

* residue held on the double layer, run at +vr and then at -vr in the same sample
.param vr=0.02

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin ocen smp 0 ioc padbalancer
Vsense epin e 0
* the stimulator's cathodic DAC bias node
Vioc ioc 0 0.9

* The integrator starts preset at VDD/2, which is where a reset leaves it. Awake at 10 us,
* asleep through one balanced pulse from 1.5 ms, then a gap of 1 ms with SMP high for its first
* 300 us, asleep again through the next pulse. The first wake from the operating point takes
* the output stage about 1 ms to settle at ss_cold, and a later wake about 0.6 ms. The gap is
* cut from 9.8 ms to keep the run short; the integrator's droop over a whole gap is a figure of
* the track's design notes.
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl} 1.5m {vddl} 1.50001m 0 1.72m 0 1.72001m {vddl}
+ 2.72m {vddl} 2.72001m 0)
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 PWL(0 0 1.72m 0 1.72001m {vddl} 2.02m {vddl} 2.02001m 0)
Rsmp smpsrc smp 1k

Rs e el 2k
Cdl el ret 2.2u IC={vr}
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2 + vr}
.ic v(xdut.vint)={vdd/2} v(xdut.vp)={vdd/2}

* stimulator: the cathodic phase scaled by 1 + IOC/110 nA, anodic 0.8 mA
Vcath cath 0 PWL(0 0 1.51m 0 1.511m 1 1.61m 1 1.611m 0 2.73m 0 2.731m 1 2.83m 1 2.831m 0)
Vanod anod 0 PWL(0 0 1.61m 0 1.611m 1 1.71m 1 1.711m 0 2.83m 0 2.831m 1 2.93m 1 2.931m 0)
Bstim ret e I = -0.8m * v(cath) * (1 + i(Vioc) / 110n) + 0.8m * v(anod)
Rstim e ret 10Meg

* gmin stays at its default. At 1e-15 the output stage's floating held gates left some
* mismatch samples without an operating point asleep, and the fallback lost the presets. The
* junctions' leakage through gmin over this short cycle is under 1 mV on the stack, 0.3 mV of
* null. reltol at 1e-3 halves the run and moved no figure by more than 0.01 against 1e-4 at tt.
.options reltol=1e-3
.tran 1u 2.94m 0 5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let iout = i(Vioc)
let residue = v(el) - v(ret)
wrdata track_pos.dat iout residue v(en) v(smp) v(vddl)
alterparam vr=-0.02
reset
run
let iout = i(Vioc)
let residue = v(el) - v(ret)
wrdata track_neg.dat iout residue v(en) v(smp) v(vddl)
.endc
.end
