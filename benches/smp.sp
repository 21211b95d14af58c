* smp: charge into the electrode at each SMP edge, awake, twin-track mode, zero residue
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin ocen smp 0 ioc padbalancer
* the macro's own current into the electrode
Vsense epin e 0
Vioc ioc 0 0.9

* SMP rises well after the release, so its edge is not lost in the wake's own charge
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl})
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 PWL(0 0 200u 0 200.005u {vddl} 500u {vddl} 500.005u 0)
Rsmp smpsrc smp 1k

Rs e el 2k
* double layer preset to zero residue
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 700u 0 0.5u
let imacro = i(Vsense)
wrdata smp.dat v(smp) imacro v(vddl)
.endc
.end
