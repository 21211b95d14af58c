* twin: the IPCC with the track over many cycles from reset, the stimulator's cathodic phase off balance
.include cells/pb_vref.spice
.include cells/padbalancer.spice

* cath scales the cathodic phase against the anodic one before the track's correction. A run
* from reset has rst=1; one that continues another presets the double layer and the integrator
* (vint0 is V_int - VREF, vp0 is VP - V_int) and keeps RST low.
.param cycles=60 cath=1.2 rst=1 vdl0=0 vint0=0 vp0=0

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin ocen smp rst ioc padbalancer
* the macro's own current into the electrode
Vsense epin e 0
* the stimulator's cathodic DAC bias node
Vioc ioc 0 0.9

* awake from 10 us with the integrator in reset until 500 us, then from 1 ms one cycle every
* 10 ms: asleep for 210 us around the pulse, SMP high for the gap's first 300 us
Venon enon 0 PWL(0 0 10u 0 10.005u {vddl})
Venoff ensrc enon PULSE(0 {-vddl} 1m 5n 5n 210u 10m)
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vrst rstsrc 0 PWL(0 {vddl*rst} 500u {vddl*rst} 500.005u 0)
Rrst rstsrc rst 1k
Vsmp smpsrc 0 PULSE(0 {vddl} 1.21m 5n 5n 300u 10m)
Rsmp smpsrc smp 1k

Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2 + vdl0}
.ic v(xdut.vint)={vdd/2 + vint0} v(xdut.vp)={vdd/2 + vint0 + vp0}

* stimulator: cathodic 100 us scaled by cath and by 1 + IOC/110 nA, then anodic 0.8 mA
Vcath cathode 0 PULSE(0 1 1.01m 1u 1u 99u 10m)
Vanod anode 0 PULSE(0 1 1.11m 1u 1u 99u 10m)
Bstim ret e I = -0.8m * {cath} * v(cathode) * (1 + i(Vioc) / 110n) + 0.8m * v(anode)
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
wrdata twin.dat residue iout imacro v(en) v(vddl)
.endc
.end
