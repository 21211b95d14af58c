* pb_core: the drawn unit, amplifier and class-B driver
.subckt pb_core VDD VSS E VREF VO EN5 EN5B IBAMP IBDRV
XAMP VDD VSS E VREF VO VO eng engb IBAMP pb_amp
XDRV VDD VSS E VO EN5 EN5B IBDRV eng engb pb_driver
.ends pb_core
