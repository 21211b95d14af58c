* pb_rel: release timer and break-before-make gate control for the core
.subckt pb_rel VDD VSS EN5 IB ENG ENGB PASS PASSB PARK PARKB VREF MID

* release delay: IB pulls ct down from VDD, REL rises when ct crosses the inverter threshold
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
* half the diode, counting only while VREF is ready
XMD ct ibf ctg VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDG ctg rdy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR ct EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.45 pF, REL about 20 us after VREF is ready at tt
* CT is returned to VDD, not VSS, so ct rises with the supply and a power-up with EN
* already high waits for the bias like a wake.
XCT ct VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1

* reference ready
* The timer counts only while VREF sits within about 45 mV of the divider's MID, and XMDG stops
* its sink otherwise, so ct holds where it is. On a slow supply ramp VREF stays near VDD until
* its buffer has headroom, and ct follows VDD through CT meanwhile. After a wake VREF rings for
* up to 20 us, so neither the ramp's rate nor the timer alone can say when the amplifier may take
* over. A pull-up on ct in place of the gated sink made a loop through the clamp and VREF that
* the operating point could not solve. Each pair is skewed 1:4, an offset of n*UT*ln(4) in weak
* inversion, one pair for each side of the window.
* VREF too high: VREF side small
XHT th IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1 okh VREF th VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 dh MID th VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP2 dh dh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP1 okh dh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VREF too low: VREF side large
XLT tl IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1 dl VREF tl VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 okl MID tl VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 dl dl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 okl dl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* asleep, both checks read not ready
* Without bias the comparators' outputs float, and the gates below would draw microamperes.
XAS1 asleep EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAS2 asleep EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAS3 okh asleep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAS4 okl asleep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RDY = okh and okl
* long devices, the inputs move slowly
XRA1 nrdy okh VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA2 nrdy okl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA3 nrdy okh nrd VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRA4 nrd okl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRI1 rdy nrdy VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRI2 rdy nrdy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* late threshold, REL
* long first inverter limits crowbar current on the slow ramp
XI1P ctb ct VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1N ctb ct VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P relb ctb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N relb ctb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P rel relb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N rel relb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early threshold, opens the clamp
* Skewed towards the pfet, so it trips near 0.57 VDD while REL waits for about 0.4 VDD, and VO
* settles on the amplifier's offset for 4 to 7 us with the drivers still parked. It must not
* trip any sooner. VREF rings from its own wake for about 12 us at ff_hot, and a clamp opened
* into that rails the amplifier, which then hands the rail to the drivers at PASS.
* long devices limit the crowbar current on the ramp
XE1P early ct VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N early ct VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE2P earlyb early VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2N earlyb early VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENG = early or PASS
* Going to sleep ct rises through both thresholds within nanoseconds, so ENG also waits for PASS
* to fall. The clamp then never closes while a pass switch still conducts.
XGE1 ENG earlyb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGE2 ENG PASSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGE3 ENG earlyb nande VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE4 nande PASSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE5 ENGB ENG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGE6 ENGB ENG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* break before make
* REL lifts the park at once and the pass switches follow RELD 0.3 to 0.5 us later, so the
* parked gates' charge lands on VOF, which is joined to VO at the top and already driven.
* RELDB is discharged through XD1S, starved from the timer's filtered bias, so the delay holds
* at every corner rather than following the inverters' skew. Going to sleep the pass switches
* open first and the park follows RELD through the unstarved pull-up.
XD1P reldb rel VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N reldb rel dstarve VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 250 nA, a copy of the timer's diode
XD1S dstarve ibf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18 fF
XCD reldb VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XD2P reld reldb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N reld reldb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASSB = NAND(REL, RELD)
XGA1 PASSB rel VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA2 PASSB reld VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA3 PASSB rel nand VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA4 nand reld VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA5 PASS PASSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA6 PASS PASSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARK = NOR(REL, RELD)
XGO1 nor rel VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO2 PARK reld nor VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGO3 PARK rel VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO4 PARK reld VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO5 PARKB PARK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGO6 PARKB PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_rel
