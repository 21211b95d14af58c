* vdd_on: VDD comes up with VDDL present and EN already high; charge into the electrode
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 PWL(0 0 10u 0 20u {vdd})
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
* the macro's own current into the electrode
Vsense epin e 0
Ven ensrc 0 {vddl}
Ren ensrc en 1k

Rs e el 2k
* double layer preset to zero residue
Cdl el ret 2.2u
Vret ret 0 PWL(0 0 10u 0 20u {vdd/2})
.ic v(el)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 250u 0 0.5u
let pass = v(xdut.pass)
let imacro = i(Vsense)
wrdata vdd_on.dat pass imacro v(vdd)
.endc
.end
