* loop_stb: loop gain of the whole IPCC loop with a driver conducting
.include cells/pb_vref.spice

* padbalancer, with the loop broken between the core's VO and VOF pins
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
XLS vddl vdd 0 en en5 en5b pb_ls
XBIAS vdd 0 en5 en5b ibref ibamp ibdrv ibpi ibioc oc5b pb_bias
XVREF vdd 0 en5 en5b ibref vref vref mid pb_vref
XREL vdd 0 en5 ibdrv eng engb pass passb park parkb vref mid pb_rel
XCORE vdd 0 e vref vo vof ibamp eng engb pass passb park parkb pb_core
* the track, with OCEN, SMP and RST low
XLSOC vddl vdd 0 0 oc5 oc5b pb_ls_static
XLSSMP vddl vdd 0 0 smp5 smp5b pb_ls
XLSRST vddl vdd 0 0 rst5 rst5b pb_ls
XSMP vdd 0 e vref smp5 pass passb oc5 sw5 sw5b pr5 pr5b smpout pb_smp
XPI vdd 0 smpout vref sw5 sw5b pr5 pr5b rst5 rst5b ibpi vint vp pb_pi
XIOC vdd 0 vp vref ibioc en5 en5b oc5 oc5b ioc pb_ioc
Vioc ioc 0 0.9
CWVREF vref 0 30f
CWE e 0 50f
CWVREFT vref 0 20f
CWSMPOUT smpout 0 5f
CWSW sw5 0 10f
CWSWB sw5b 0 10f
CWPR pr5 0 10f
CWPRB pr5b 0 10f
CWRST rst5 0 10f
CWRSTB rst5b 0 10f
CWOC oc5 0 20f
CWOCB oc5b 0 20f
CWVP vp 0 10f
CWIOC ioc 0 20f
VPRB vo vof DC 0 AC 1
IPRB 0 vof DC 0 AC 0

Ven ensrc 0 {vddl}
Ren ensrc en 1k
Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}

* the driver's DC current: Cdl is open at DC, so this source alone sets it
Idrv e 0 DC 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
foreach current 10u 80u -10u -80u
  alter Idrv dc = $current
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
  set index = "$&k"
  wrdata loop_stb_{$index}.dat vxr vxi vyr vyi ir ii
  let k = k + 1
end
.endc
.end
