* vdd_on: VDD comes up, or dips to 3 V and back, with VDDL present and EN already high
.include cells/pb_vref.spice
.include cells/padbalancer.spice

* ramp from 0 at 10 us over {ramp}; with dip = 1 the supply then sits at {vdd} until 400 us
* after the ramp, falls to 3 V in 10 us, stays 100 us and comes back in 10 us
.param ramp=10u dip=0
.param tdip={10u + ramp + 400u}
Vdd vdd 0 PWL(0 0 10u 0 {10u + ramp} {vdd} {tdip} {vdd} {tdip + 10u} {vdd - dip*(vdd - 3)}
+ {tdip + 110u} {vdd - dip*(vdd - 3)} {tdip + 120u} {vdd})
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
* the macro's own current into the electrode
Vsense epin e 0
Ven ensrc 0 {vddl}
Ren ensrc en 1k

Rs e el 2k
* double layer preset to zero residue, return held at half the supply as it moves
Cdl el ret 2.2u
Bret ret 0 V = v(vdd)/2
.ic v(el)=0
.tran 0.1u {10u + ramp + 400u + dip*300u} 0 0.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let pass = v(xdut.pass)
let imacro = i(Vsense)
wrdata vdd_on.dat pass imacro v(vdd)
.endc
.end
