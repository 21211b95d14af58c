* padbalancer: inter-pulse charge control macro, top level
.subckt padbalancer VDDL VDD VSS EN E OCEN SMP RST IOC
XLS VDDL VDD VSS EN en5 en5b pb_ls
XBIAS VDD VSS en5 en5b ibref ibamp ibdrv pb_bias
XVREF VDD VSS en5 en5b ibref vref vref pb_vref
XREL VDD VSS en5 ibdrv eng engb pass passb park parkb pb_rel
XCORE VDD VSS E vref vo vo ibamp eng engb pass passb park parkb pb_core

* wire estimate
CWVREF vref VSS 30f
CWE E VSS 50f
.ends padbalancer
