* pb_smp: the track's sample window and the T-switch from E to the transconductor
.subckt pb_smp VDD VSS E VREF SMP5 PASS PASSB OC5 SW5 SW5B PR5 PR5B OUT

* window, SW5 = SMP5 and PASS and OC5
* pfets L=1 against GIDL, they hold VDD across gate and drain in sleep
XWA1 SW5B SMP5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA2 SW5B PASS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA3 SW5B OC5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA4 SW5B SMP5 wn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA5 wn1 PASS wn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA6 wn2 OC5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWI1 SW5 SW5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWI2 SW5 SW5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* proportional reset, PR5 = SMP5 and PASSB and OC5
* PASS is PASSB inverted in pb_rel, so PR5 falls one inverter delay before SW5 rises.
XRA1 PR5B SMP5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA2 PR5B PASSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA3 PR5B OC5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA4 PR5B SMP5 rn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA5 rn1 PASSB rn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA6 rn2 OC5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRI1 PR5 PR5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRI2 PR5 PR5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* T-switch, E to mid to OUT while SW5 is high
* OUT is a gate, so even 1 MOhm settles in nanoseconds and the switches are as small as the
* kit allows, for the least charge on E and VREF. Complementary pairs conduct over the whole
* +-150 mV around VDD/2 at every corner, and their channel charges partly cancel.
XS1N mid SW5 E VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P mid SW5B E VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N OUT SW5 mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P OUT SW5B mid VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mid and OUT to VREF while open
* mid keeps the off-state leakage of the E side away from OUT. OUT is held too, so the
* transconductor sees zero input outside the window instead of a floating gate.
XS3N mid SW5B VREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P mid SW5 VREF VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4N OUT SW5B VREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4P OUT SW5 VREF VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
CWMID mid VSS 2f
CWSW SW5 VSS 5f
CWSWB SW5B VSS 5f

.ends pb_smp
