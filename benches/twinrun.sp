* twinrun: the model's twin track over a long run from reset, the cathodic factor stepped by a PWL source
.param cycles=1000 cath=1 cdl=2.2u

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Ndut vddl vdd 0 en epin ocen smp rst ioc pbmodel
Vsense epin e 0
Vioc ioc 0 0.9

* timing as in the twin bench: reset until 500 us, a pulse every 10 ms from 1 ms
Venon enon 0 PWL(0 0 10u 0 10.005u {vddl})
Venoff ensrc enon PULSE(0 {-vddl} 1m 5n 5n 210u 10m)
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vrst rstsrc 0 PWL(0 {vddl} 500u {vddl} 500.005u 0)
Rrst rstsrc rst 1k
Vsmp smpsrc 0 PULSE(0 {vddl} 1.21m 5n 5n 300u 10m)
Rsmp smpsrc smp 1k

Rs e el 2k
Cdl el ret {cdl}
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2}

* cathodic factor, constant here; records/twinrun.py puts its random steps in place of this line
Vfactor factor 0 {cath}

* stimulator: cathodic 100 us scaled by the factor and by 1 + IOC/110 nA, then anodic 0.8 mA
Vcath cathode 0 PULSE(0 1 1.01m 1u 1u 99u 10m)
Vanod anode 0 PULSE(0 1 1.11m 1u 1u 99u 10m)
Bstim ret e I = -0.8m * v(factor) * v(cathode) * (1 + i(Vioc) / 110n) + 0.8m * v(anode)
Rstim e ret 10Meg

.options reltol=1e-3
.tran 1u {1m + cycles*10m} 0 20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let iout = i(Vioc)
let imacro = i(Vsense)
let residue = v(el) - v(ret)
wrdata twinrun.dat residue iout imacro v(en) v(vddl) v(factor)
.endc
.end
