* gap: residue removal after one balanced biphasic pulse
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
.param ocen=0
Xdut vddl vdd 0 en e ocen smp 0 ioc padbalancer
* ocen = 1 runs the track: OCEN high and SMP high for the first
* 300 us of the gap
Vioc ioc 0 0.9
Vocen ocensrc 0 {ocen*vddl}
Rocen ocensrc ocen 1k
Vsmp smpsrc 0 PWL(0 0 210u 0 210.005u {ocen*vddl} 510u {ocen*vddl} 510.005u 0)
Rsmp smpsrc smp 1k

* enable from the stimulator: low through the pulse, high from the gap's start
Ven ensrc 0 PWL(0 0 210u 0 210.005u {vddl})
Ren ensrc en 1k

* electrode, double layer charged to vdl0
Rs e el 2k
Cdl el ret 2.2u IC={vdl0}
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2+vdl0}

* stimulator: cathodic then anodic, 0.8 mA, 100 us each
Istim ret e PWL(0 0 10u 0 11u -0.8m 110u -0.8m 111u 0.8m 210u 0.8m 211u 0)
Rstim e ret 10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 10.01m 0 2u
let residue = v(el) - v(ret)
wrdata gap.dat v(en) residue v(vddl) v(e) v(xdut.vo)
.endc
.end
