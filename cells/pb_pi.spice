* pb_pi: track transconductor, steered output and held integrator stack
.subckt pb_pi VDD VSS IN VREF SW5 SW5B PR5 PR5B RST5 RST5B IB VINT VP

* bias, IB sinks 50 nA through four units
* unit W=1 L=2x20, 12.5 nA near IC 1, so the tail copies within a few percent
XMBA IB IB mb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMBB mb1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMBPA PB IB mbp1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPB mbp1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBA PB PB mpb1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBB mpb1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12.5 nA tail
XMTA TAIL PB mt1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB mt1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates, two diodes each
* The cascode sources then sit about one Vgs from the rail, as the mirror diodes do, so
* every mirror pair sees nearly equal Vds wherever VP sits.
XMCPA CN PB mcp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPB mcp1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN1 CN CN CN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2 CN1 CN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNA CP IB mcn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNB mcn1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2 CP CP CP1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP3 CP1 CP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 256 um2 a side for the offset, weak inversion at 6 nA
XM1 A1 IN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 A2 VREF TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* symmetric output, IN side sinks, VREF side sources
* A mirror's Vth mismatch reaches the input scaled by its gm over the pair's, so the mirrors
* are long stacks (nfet W=0.5 L=4x20, pfet W=0.5 L=2x20) held near IC 3 at 6 nA.
XN1A A1 A1 n11 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B n11 A1 n12 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1C n12 A1 n13 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1D n13 A1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1OA OL A1 n1o1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1OB n1o1 A1 n1o2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1OC n1o2 A1 n1o3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1OD n1o3 A1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1K O CN OL VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2A A2 A2 n21 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B n21 A2 n22 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C n22 A2 n23 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2D n23 A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2OA BL A2 n2o1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2OB n2o1 A2 n2o2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2OC n2o2 A2 n2o3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2OD n2o3 A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2K B CN BL VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3A B B p31 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3B p31 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3OA OH B p3o1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3OB p3o1 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3K O CP OH VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output steering
* Gm's output goes to the stack in the window and to D, a follower copy of VP, outside it,
* so O never drifts far from the stack. The two switches are equal and driven in antiphase:
* what the stack switch leaves on O when it opens is lost to the follower, and the dummy
* switch leaves about as much on O at the window's start, which then goes to the stack.
* minimum width, L=1 against GIDL
XSIN O SW5 VP VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSIP O SW5B VP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSDN O SW5B D VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSDP O SW5 D VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower, holds D at VP outside the window
* 25 nA tail, sinks or sources the whole Gm output of 12 nA
XBTA BT IB bt1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XBTB bt1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* Small on purpose. Its offset only lands on the stack times the 20 fF of O, while a large gate
* on VP moved VP by 12 mV through a long sleep as the follower's operating point collapsed.
XB1 BD VP BT VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 D D BT VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 BD BD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 D BD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stack, C_int 9.3 pF and C_p 1.55 pF for Ki 0.05 and Kp 0.3 at tt, bottom plates to VSS and VINT
XCI1 VINT VSS sky130_fd_pr__cap_mim_m3_1 W=33.9 L=33.9 m=1
XCI2 VINT VSS sky130_fd_pr__cap_mim_m3_1 W=33.9 L=33.9 m=1
XCI3 VINT VSS sky130_fd_pr__cap_mim_m3_1 W=33.9 L=33.9 m=1
XCI4 VINT VSS sky130_fd_pr__cap_mim_m3_1 W=33.9 L=33.9 m=1
XCP VP VINT sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6 m=1

* proportional reset, VP to VINT
* Both ends sit well inside the rails, so neither half ever leaks with Vgs at zero.
XPRN VP PR5 VINT VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRP VP PR5B VINT VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator reset
* VREF is undefined in sleep and can rest near VSS, where an nfet to VINT would leak at Vgs
* zero. The switch to VREF is therefore a pfet alone, whose gate at VDD keeps it off for any
* VREF below VDD. RST5 never toggles in normal operation.
XRSV VINT RST5B VREF VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSPN VP RST5 VINT VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSPP VP RST5B VINT VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pb_pi
