* amp_stb: loop gain of the inverting amplifier, drivers in their dead zone
.include cells/pb_vref.spice

* padbalancer, with the loop broken between the core's VO and VOF pins
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
XLS vddl vdd 0 en en5 en5b pb_ls
XBIAS vdd 0 en5 en5b ibref ibamp ibdrv pb_bias
XVREF vdd 0 en5 en5b ibref vref vref pb_vref
XREL vdd 0 en5 ibdrv eng engb pass passb park parkb pb_rel
XCORE vdd 0 e vref vo vof ibamp eng engb pass passb park parkb pb_core
CWVREF vref 0 30f
CWE e 0 50f
VPRB vo vof DC 0 AC 1
IPRB 0 vof DC 0 AC 0

Ven ensrc 0 {vddl}
Ren ensrc en 1k
Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @VPRB[acmag] = 1
alter @IPRB[acmag] = 0
ac dec 20 1m 100Meg
let vx1 = v(vo)
let vy1 = v(vof)
set first = $curplot
alter @VPRB[acmag] = 0
alter @IPRB[acmag] = 1
ac dec 20 1m 100Meg
let vxr = real({$first}.vx1)
let vxi = imag({$first}.vx1)
let vyr = real({$first}.vy1)
let vyi = imag({$first}.vy1)
let ir = real(i(VPRB))
let ii = imag(i(VPRB))
wrdata amp_stb_0.dat vxr vxi vyr vyi ir ii
.endc
.end
