* padbalancer: inter-pulse charge control macro, top level
.subckt padbalancer VDDL VDD VSS EN E
XLS VDDL VDD VSS EN en5 en5b pb_ls
XBIAS VDD VSS en5 en5b ibref ibamp ibdrv pb_bias
XVREF VDD VSS en5 en5b ibref vref vref pb_vref
XCORE VDD VSS E vref vo en5 en5b ibamp ibdrv pb_core

* wire estimate
CWVREF vref VSS 30f
CWE E VSS 50f
.ends padbalancer
