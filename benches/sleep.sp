* sleep: supply current with EN low
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
* the macro's own current into the electrode
Vsense epin e 0
Ven ensrc 0 0
Ren ensrc en 1k

Rs e el 2k
* double layer preset to zero residue
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 500u 0 2u
let idd = -i(Vdd) - i(Vddl)
let ie = i(Vsense)
wrdata sleep.dat idd ie
.endc
.end
