* wake: wake-up of the amplifier and charge per enable edge, zero residue
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
* the macro's own current into the electrode
Vsense epin e 0

* one balanced pulse asleep, awake from 220 us to 720 us
Ven ensrc 0 PWL(0 0 220u 0 220.005u {vddl} 720u {vddl} 720.005u 0)
Ren ensrc en 1k

Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2}
Istim ret e PWL(0 0 20u 0 21u -0.8m 120u -0.8m 121u 0.8m 220u 0.8m 221u 0)
Rstim e ret 10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 870u 0 0.5u
let pass = v(xdut.pass)
let park = v(xdut.park)
let vo = v(xdut.vo)
let imacro = i(Vsense)
wrdata wake.dat v(en) pass park vo imacro v(vddl) v(vdd)
.endc
.end
