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

* The integrator starts preset at VDD/2, which is where a reset leaves it. Awake at 10 us
* for 590 us so the output stage settles, asleep through one balanced pulse from 600 us, then a
* gap of 1 ms with SMP high for its first 300 us, asleep again through the next pulse. The gap
* is cut from 9.8 ms to keep the run short; the integrator's droop over a whole gap is a
* figure of the track's design notes.
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl} 600u {vddl} 600.005u 0 820u 0 820.005u {vddl}
+ 1.82m {vddl} 1.82001m 0)
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 PWL(0 0 820u 0 820.005u {vddl} 1.12m {vddl} 1.12001m 0)
Rsmp smpsrc smp 1k

Rs e el 2k
Cdl el ret 2.2u IC={vr}
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2 + vr} v(xdut.vint)={vdd/2} v(xdut.vp)={vdd/2}

* stimulator: the cathodic phase scaled by 1 + IOC/110 nA, anodic 0.8 mA
Vcath cath 0 PWL(0 0 610u 0 611u 1 710u 1 711u 0 1.83m 0 1.831m 1 1.93m 1 1.931m 0)
Vanod anod 0 PWL(0 0 710u 0 711u 1 810u 1 811u 0 1.93m 0 1.931m 1 2.03m 1 2.031m 0)
Bstim ret e I = -0.8m * v(cath) * (1 + i(Vioc) / 110n) + 0.8m * v(anod)
Rstim e ret 10Meg

* The stack and the held gates hold charge for milliseconds, so gmin is 1e-15. reltol at 1e-3
* halves the run and moved no figure by more than 0.01 against 1e-4 at tt.
.options reltol=1e-3 gmin=1e-15
.tran 1u 2.04m 0 5u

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
