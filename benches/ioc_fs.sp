* ioc_fs: IOC at full correction, integrator preset 2 V to one side of VREF, twin-track mode
.include cells/pb_vref.spice
.include cells/padbalancer.spice

* fs = 1 or -1 sets the side, vioc the pin's voltage
.param fs=1 vioc=0.9

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en epin ocen 0 0 ioc padbalancer
Vsense epin e 0
Vioc ioc 0 {vioc}
Vside side 0 {fs}

Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl})
Ren ensrc en 1k
Vocen ocensrc 0 {vddl}
Rocen ocensrc ocen 1k

Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2}
.ic v(xdut.vint)={vdd/2 + 2*fs} v(xdut.vp)={vdd/2 + 2*fs}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 400u 0 2u
let iout = i(Vioc)
wrdata ioc_fs.dat iout v(side)
.endc
.end
