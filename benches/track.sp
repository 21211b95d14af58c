* track: one sample of a held residue and the change of IOC over the cycle, twin-track mode
.include cells/pb_vref.spice
.include cells/padbalancer.spice

* residue held on the double layer, run at +vr and then at -vr in the same sample
.param vr=0.02

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin ocen smp rst ioc padbalancer
Vsense epin e 0
* the stimulator's cathodic DAC bias node
Vioc ioc 0 0.9

* awake at 10 us with the integrator in reset until 300 us, asleep through one balanced pulse
* from 1 ms, then a gap of 2 ms with SMP high for its first 300 us, asleep again through the
* next pulse. The gap is cut from 9.8 ms to keep the run short; the integrator's droop over
* a whole gap is a figure of the track's design notes.
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl} 1m {vddl} 1.00001m 0 1.22m 0 1.22001m {vddl}
+ 3.22m {vddl} 3.22001m 0)
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vrst rstsrc 0 PWL(0 {vddl} 300u {vddl} 300.005u 0)
Rrst rstsrc rst 1k
Vsmp smpsrc 0 PWL(0 0 1.22m 0 1.22001m {vddl} 1.52m {vddl} 1.52001m 0)
Rsmp smpsrc smp 1k

Rs e el 2k
Cdl el ret 2.2u IC={vr}
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2 + vr}

* stimulator: the cathodic phase scaled by 1 + IOC/110 nA, anodic 0.8 mA
Vcath cath 0 PWL(0 0 1.01m 0 1.011m 1 1.11m 1 1.111m 0 3.23m 0 3.231m 1 3.33m 1 3.331m 0)
Vanod anod 0 PWL(0 0 1.11m 0 1.111m 1 1.21m 1 1.211m 0 3.33m 0 3.331m 1 3.43m 1 3.431m 0)
Bstim ret e I = -0.8m * v(cath) * (1 + i(Vioc) / 110n) + 0.8m * v(anod)
Rstim e ret 10Meg

.options reltol=1e-3
.tran 1u 3.44m 0 5u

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
