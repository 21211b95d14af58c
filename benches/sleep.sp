* sleep: supply current with EN low
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
.param ocen=0
Xdut vddl vdd 0 en epin ocen smp 0 ioc padbalancer
* ocen = 1 runs the track: OCEN high, awake from 10 to 200 us with the
* integrator preset 0.5 V above VREF, then asleep holding about +20 nA at IOC
Vioc ioc 0 0.9
Vocen ocensrc 0 {ocen*vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 0
Rsmp smpsrc smp 1k
* the macro's own current into the electrode
Vsense epin e 0
Ven ensrc 0 PWL(0 0 10u 0 10.005u {ocen*vddl} 200u {ocen*vddl} 200.005u 0)
Ren ensrc en 1k

Rs e el 2k
* double layer preset to zero residue
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2} v(xdut.vint)={vdd/2 + 0.5*ocen} v(xdut.vp)={vdd/2 + 0.5*ocen}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 500u 0 2u
let idd = -i(Vdd) - i(Vddl)
let ie = i(Vsense)
let iout = i(Vioc)
wrdata sleep.dat idd ie iout
.endc
.end
