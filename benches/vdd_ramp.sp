* vdd_ramp: VDD comes up while the logic supply is missing; the macro must come up asleep
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 PWL(0 0 10u 0 20u {vdd})
Vddl vddl 0 0
Xdut vddl vdd 0 en epin 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
* the macro's own current into the electrode
Vsense epin e 0
Ren 0 en 1k

Rs e el 2k
* double layer preset to zero residue
Cdl el ret 2.2u
Vret ret 0 PWL(0 0 10u 0 20u {vdd/2})
.ic v(el)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 500u 0 2u
let idd = -i(Vdd) - i(Vddl)
let ie = i(Vsense)
wrdata vdd_ramp.dat idd ie
.endc
.end
