* pb_rel: release timer and break-before-make gate control for the core
.subckt pb_rel VDD VSS EN5 IB ENG ENGB PASS PASSB PARK PARKB

* release delay: IB pulls ct down from VDD, ENG rises when ct crosses the inverter threshold
* The bias start-up sends some 20 uA down IB for about a microsecond, which would empty CT at
* once and release the gates before the OTA is biased. RF and CFI filter the mirror's gate so
* the delay counts the settled current.
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF1 IB rf1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRF10 rf9 ibf VSS sky130_fd_pr__res_high_po_0p35 L=100
* 1 MOhm and 2 pF, 2 us
XCFI ibf VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 m=1
* half the diode
XMD ct ibf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR ct EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.6 pF, ENG about 20 us after the bias at tt
* CT is returned to VDD, not VSS, so ct rises with the supply and a power-up with EN
* already high waits for the bias like a wake.
XCT ct VDD sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 m=1

* threshold and ENG
* long first inverter limits crowbar current on the slow ramp
XI1P ctb ct VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1N ctb ct VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P ENGB ctb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N ENGB ctb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P ENG ENGB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N ENG ENGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* break before make
* ENG opens the amplifier's clamp and lifts the park at once, and the pass switches follow
* ENGD about 0.3 us later, so the parked gates' charge lands on VO with the summing node
* already free. Going to sleep the pass switches open first and the park follows ENGD.
* slow inverter into 50 fF sets the delay
XD1P engdb ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N engdb ENG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCD engdb VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XD2P engd engdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N engd engdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASSB = NAND(ENG, ENGD)
XGA1 PASSB ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA2 PASSB engd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA3 PASSB ENG nand VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA4 nand engd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA5 PASS PASSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA6 PASS PASSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARK = NOR(ENG, ENGD)
XGO1 nor ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO2 PARK engd nor VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO3 PARK ENG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO4 PARK engd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO5 PARKB PARK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO6 PARKB PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_rel
