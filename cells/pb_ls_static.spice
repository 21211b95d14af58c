* pb_ls_static: pb_ls for a static input held high through sleep (OCEN)
* pb_ls's default stack would draw 0.18 uA at tt for as long as the input is high. Here two
* diodes on top of the stack drop the sources of the VDDL-gated devices below VDDL plus their
* threshold while VDDL is present, so the default costs nanoamperes, and it still pulls once
* VDDL is gone.
.subckt pb_ls_static VDDL VDD VSS EN EN5 EN5B

* input inverter on VDDL
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 ENB EN VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set path, gated by VDDL
XM3 sleep EN foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 foot VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset path
XM5 wake ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled latch
XM6 sleep wake VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 wake sleep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The default only lifts sleep to two diode drops below VDD, which would leave XM16 half on.
* XM20 pulls wake down from there, so XM6 finishes the flip.
XM20 wake sleep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* default towards low
* 3.4 nA at ff_hot with VDDL present, 1 to 34 nA of pull without it
XD1 pull1 pull1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 pull2 pull2 pull1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 pull3 VDDL pull2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 pull4 VDDL pull3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 pull5 VDDL pull4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 sleep VDDL pull5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
XM16 EN5 sleep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM17 EN5 sleep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18 EN5B EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 EN5B EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pb_ls_static
