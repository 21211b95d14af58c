* padbalancer: inter-pulse charge control macro, top level
.subckt padbalancer VDDL VDD VSS EN E OCEN SMP RST IOC
XLS VDDL VDD VSS EN en5 en5b pb_ls
XBIAS VDD VSS en5 en5b ibref ibamp ibdrv ibpi ibioc oc5b pb_bias
XVREF VDD VSS en5 en5b ibref vref vref mid pb_vref
XREL VDD VSS en5 ibdrv eng engb pass passb park parkb vref mid pb_rel
XCORE VDD VSS E vref vo vo ibamp eng engb pass passb park parkb pb_core

* twin track
* OCEN stays high through sleep, so its shifter is pb_ls_static, which costs nanoamperes
* there. SMP and RST are high only while awake and take the plain pb_ls.
XLSOC VDDL VDD VSS OCEN oc5 oc5b pb_ls_static
XLSSMP VDDL VDD VSS SMP smp5 smp5b pb_ls
XLSRST VDDL VDD VSS RST rst5 rst5b pb_ls
XSMP VDD VSS E vref smp5 pass passb oc5 sw5 sw5b pr5 pr5b smpout pb_smp
XPI VDD VSS smpout vref sw5 sw5b pr5 pr5b rst5 rst5b ibpi vint vp pb_pi
XIOC VDD VSS vp vref ibioc en5 en5b oc5 oc5b IOC pb_ioc

* wire estimate
CWVREF vref VSS 30f
CWE E VSS 50f
CWVREFT vref VSS 20f
CWSMPOUT smpout VSS 5f
CWSW sw5 VSS 10f
CWSWB sw5b VSS 10f
CWPR pr5 VSS 10f
CWPRB pr5b VSS 10f
CWRST rst5 VSS 10f
CWRSTB rst5b VSS 10f
CWOC oc5 VSS 20f
CWOCB oc5b VSS 20f
CWVP vp VSS 10f
CWIOC IOC VSS 20f
.ends padbalancer
