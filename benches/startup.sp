* startup: beta multiplier from sleep, against an EN-high operating point solved apart
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en e 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9

* DC value for the operating point, PWL from sleep for the transient
Ven ensrc 0 DC {vddl} PWL(0 0 20u 0 20.005u {vddl})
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
op
let vres = v(xdut.xbias.nres)
wrdata startup_op.dat vres
tran 0.1u 120u 0 0.2u
let vres = v(xdut.xbias.nres)
wrdata startup.dat v(en) vres v(vddl)
.endc
.end
