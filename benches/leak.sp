* leak: electrode current at zero residue, double layer shorted
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
.param ocen=0
Xdut vddl vdd 0 en e ocen smp 0 ioc padbalancer
* ocen = 1 runs the track: OCEN high and SMP high from 450 us, so the
* averaging window sees the sample switch closed
Vioc ioc 0 0.9
Vocen ocensrc 0 {ocen*vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 PWL(0 0 450u 0 450.005u {ocen*vddl})
Rsmp smpsrc smp 1k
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
