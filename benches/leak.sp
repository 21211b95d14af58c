* leak: electrode current at zero residue, double layer shorted
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en e 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl})
Ren ensrc en 1k

* Cdl is replaced by a short: a capacitor would take up the offset and hide the current
Rs e ret 2k
Vret ret 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 600u 0 2u
let ie = i(Vret)
wrdata leak.dat ie
.endc
.end
