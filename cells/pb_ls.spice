* pb_ls: enable level shifter from VDDL to VDD, asleep by default
.subckt pb_ls VDDL VDD VSS EN EN5 EN5B

* input inverter on VDDL
* L=0.5 keeps 1.8 V leakage low
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 ENB EN VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set path, pulls sleep low while EN is high
* W=3 outruns XM6 at EN=1.62 V, ss, 0 C
XM3 sleep EN foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Gated by VDDL itself, so that an EN left high without VDDL cannot hold the latch awake.
XM4 foot VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset path
XM5 wake ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled latch
* L=2 weak against the pull-downs, no GIDL
XM6 sleep wake VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 wake sleep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* default towards sleep
* This stack pulls sleep up all the time, about 0.18 uA at tt while XM3 and XM4 hold it low.
* Its gates sit on VDDL, so it gets stronger when VDDL is lost and the latch falls to sleep,
* and it brings the latch up asleep when VDD ramps without VDDL.
* 8 x L=20 sets the awake cost
XM8 pull1 VDDL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 pull2 VDDL pull1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 pull3 VDDL pull2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 pull4 VDDL pull3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 pull5 VDDL pull4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 pull6 VDDL pull5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 pull7 VDDL pull6 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 sleep VDDL pull7 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
* EN5B is taken from EN5 and not from wake, because wake floats once VDDL is gone.
* sized for 0.3 pF loads, L=1 against GIDL
XM16 EN5 sleep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM17 EN5 sleep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18 EN5B EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 EN5B EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends pb_ls
