* pb_bias: beta-multiplier bias with start-up, sourcing 250 nA, 500 nA (amplifier) and 50 nA (track)
.subckt pb_bias VDD VSS EN5 EN5B IBREF IBAMP IBDRV IBPI IBIOC OC5B

* beta multiplier, 2 x 90 nA at tt
* Units are repeated with m=, which gives one mismatch draw per instance, so mismatch runs
* read pessimistic here.
* pfet unit W=0.5 L=15, strongly inverted for matching
XMP1 p1 vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMP2 vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
* cascode unit W=0.5 L=5, saturated down to 4.5 V
XMP1C vbn vcp p1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
* nfet unit W=4 L=3 for weak inversion, K=4
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMN2 vbp vbn nres VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* multiplier resistor, nres to VSS
* 30 units of 20 um, about 630 kOhm at tt
XR1 nres nres1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR2 nres1 nres2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR3 nres2 nres3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR4 nres3 nres4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR5 nres4 nres5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR6 nres5 nres6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR7 nres6 nres7 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR8 nres7 nres8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR9 nres8 nres9 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR10 nres9 nres10 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR11 nres10 nres11 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR12 nres11 nres12 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR13 nres12 nres13 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR14 nres13 nres14 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR15 nres14 nres15 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR16 nres15 nres16 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR17 nres16 nres17 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR18 nres17 nres18 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR19 nres18 nres19 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR20 nres19 nres20 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR21 nres20 nres21 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR22 nres21 nres22 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR23 nres22 nres23 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR24 nres23 nres24 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR25 nres24 nres25 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR26 nres25 nres26 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR27 nres26 nres27 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR28 nres27 nres28 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR29 nres28 nres29 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR30 nres29 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20

* cascode bias, one unit
* Every main pfet has its drain one Vsg below VDD, as XMP2 does, so the outputs copy the
* core without channel-length error.
XMP3 p3 p3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3C vcp vcp p3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3 vcp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs, 5 units for 2.5 x the branch
* IBAMP has 10, because the amplifier's speed sets part of the wake-up after the clamp opens
XMREF pref vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5
XMREFC IBREF vcp pref VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5
XMAMP pamp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10
XMAMPC IBAMP vcp pamp VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10
XMDRV pdrv vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5
XMDRVC IBDRV vcp pdrv VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5

* track outputs, one unit each
* The series switch opens with OC5B, so the track's blocks get nothing outside twin-track
* mode even while awake. L=1 against GIDL, it holds VDD to an output pulled to VSS.
XMPI ppi vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIC cpi vcp ppi VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPIS IBPI OC5B cpi VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIOC pioc vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIOCC cioc vcp pioc VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIOCS IBIOC OC5B cioc VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep switches
* small, L=1 against GIDL
XMS1 vbp EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS2 vcp EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3 p3 EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4 vbn EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS5 IBREF EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS6 IBAMP EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS7 IBDRV EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS8 IBPI EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS9 IBIOC EN5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS10 IBPI OC5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS11 IBIOC OC5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* start-up
* kick is precharged to VDD in sleep and floats high after EN5 rises, so XMU2 and XMU3 pull
* vbp and vcp down until vbn comes up and XMU5 empties kick. Once started nothing flows.
* XCU couples kick up with VDD for a power-up with EN5 already high.
XMU1 kick EN5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 50 fF holds kick within 6 % of VDD on a ramp
XCU VDD kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* weak, limits the start-up overshoot
XMU2 vbp kick foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 vcp kick foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* no kick current while asleep
XMU4 foot EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* long, lets the core get going first
XMU5 kick vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
CWVBP vbp VSS 10f
CWVCP vcp VSS 10f

.ends pb_bias
