* pb_driver: class-B source followers on the electrode, gate park and release timing
.subckt pb_driver VDD VSS E VO EN5 EN5B IB ENG ENGB

* class-B pair, sources on E
* single fingers, L=1.5 clear of the 0.8-1.0 um bins
* MN 4 x 10 um
XMN1 VDD gn E VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 VDD gn E VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 VDD gn E VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN4 VDD gn E VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MP 8 x 10 um, 100 uA at ss_cold with the gate 0.3 V from VSS
XMP1 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP5 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP7 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP8 VSS gp E VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pass switches from VO
XPN1 VO pass gn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 VO passb gn VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 VO pass gp VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 VO passb gp VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches to the rails
XKN gn park VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP gp parkb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release delay: IB discharges CT from VDD, ENG rises when CT crosses the inverter threshold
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
XCT ct VSS sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 m=1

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

* passb = NAND(ENG, ENGD)
XGA1 passb ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA2 passb engd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA3 passb ENG nand VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA4 nand engd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA5 pass passb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA6 pass passb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park = NOR(ENG, ENGD)
XGO1 nor ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO2 park engd nor VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO3 park ENG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO4 park engd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO5 parkb park VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO6 parkb park VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_driver
