* core_stb: loop gain of the drawn core alone, driver sinking 10 uA
* VREF and the bias current come from bench sources, ENG and the gate controls sit at
* their awake levels, and the loop is broken between the VO and VOF pins.

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ibias vdd ib 500n
Veng eng 0 {vdd}
Vengb engb 0 0
Vpass pass 0 {vdd}
Vpassb passb 0 0
Vpark park 0 0
Vparkb parkb 0 {vdd}
Xcore vdd 0 e vref vo vof ib eng engb pass passb park parkb pb_core
VPRB vo vof DC 0 AC 1
IPRB 0 vof DC 0 AC 0

Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
* the driver's DC current: Cdl is open at DC, so this source alone sets it
Idrv e 0 DC 10u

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
wrdata core_stb_0.dat vxr vxi vyr vyi ir ii
.endc
.end
