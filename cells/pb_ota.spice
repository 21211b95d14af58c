* pb_ota: two-stage Miller OTA, off and high-impedance without bias current

.subckt pb_ota VDD VSS INP INN OUT IB

* bias, IB sits near 0.8 V at 250 nA
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 tail, 125 nA a side
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, four fingers a side for a common centroid
* 192 um2 a side for 0.84 mV sigma
XM1A D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1C D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1D D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A X2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B X2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2C X2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2D X2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Both cascode gates sit on D, so the pair drains see equal Vds and the first
* stage gain doubles at no extra current. Together with the self-cascoded
* mirror this keeps the systematic offset near 0.1 mV while X sits 0.3 V
* above D.
* small, keeps the D1 and X2 poles high
XMC1 D D D1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 X D X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self-cascoded mirror load
* wide upper half for output resistance
XM3A D D D3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long lower half, low gm for matching
XM3B D3 D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide upper half for output resistance
XM4A X D X4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long lower half, low gm for matching
XM4B X4 D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pair's drain charge couples INN straight into D. This capacitor shrinks
* that feedforward and lowers the mirror doublet, worth 8 deg at every corner.
* 0.5 pF
XCD D VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* With IB at VSS the first stage floats, and a pA of pair leakage is enough to
* pull X down and turn XM6 fully on. XMPX therefore clamps X to VDD whenever G
* is low. G is held up by a mirror of IB and falls through the leaker XMLK once
* IB stops, so the clamp needs no enable and draws no current while biased.
* 30 nA, enough to hold G at VDD
XMPN PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=4, holds VDD gate to drain when off
XMG G PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, outleaks XMG and junctions when off
XMLK G VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* minimum clamp, only fights leakage
XMPX X G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* weak inversion for gm, L=1 against GIDL
XM6 OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1.25 uA, sinks 1 uA at 0.6 V
XM7 OUT SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slow sink start
* The bias start-up sends about 25 uA down IB for 0.4 us at every wake. XM7 mirrored straight
* from IB then pulled OUT to VSS within 40 ns, long before the first stage could bring X down
* from its clamp. XM7's gate now follows IB through a 1 MOhm and 1.2 pF filter (about 1 us),
* so the surge is lost in it and the sink comes up after the first stage. Asleep, IB and so
* XM7's gate sit at VSS.
* filter, 10 units of 100 kOhm
XRS1 IB S1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS2 S1 S2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS3 S2 S3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS4 S3 S4 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS5 S4 S5 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS6 S5 S6 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS7 S6 S7 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS8 S7 S8 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS9 S8 S9 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRS10 S9 SG VSS sky130_fd_pr__res_high_po_0p35 L=100
* 2 x 0.6 pF of pfet gate, inverted for any SG below VDD - 1 V
XCS1 VDD SG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS2 VDD SG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation
* 5 x 51 kOhm puts the zero near p2
XRZ1 X Z1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ2 Z1 Z2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ3 Z2 Z3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ4 Z3 Z4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRZ5 Z4 ZC VSS sky130_fd_pr__res_high_po_0p35 l=50
* 0.2 pF for 1 MHz GBW
XCC ZC OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimate
CWX X VSS 5f
CWD D VSS 5f
CWT TAIL VSS 5f
CWO OUT VSS 5f

.ends pb_ota
