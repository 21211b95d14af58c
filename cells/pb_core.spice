* pb_core: the drawn unit, inverting amplifier and class-B driver on the electrode
.subckt pb_core VDD VSS E VREF VO VOF IB ENG ENGB PASS PASSB PARK PARKB

* VO is the OTA's output alone, and VOF carries everything it drives (feedback network, CF,
* clamp and pass switches). The top level joins them, and the loop benches break every loop
* of the amplifier between the two pins.

* amplifier OTA
* Same circuit as pb_ota, without the wire estimates, because this copy is drawn and extracted.
* bias, IB from IBAMP at 500 nA
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 tail, 250 nA a side
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, four fingers a side for a common centroid
* 192 um2 a side for 0.84 mV sigma
XM1A D1 inn TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B D1 inn TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1C D1 inn TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1D D1 inn TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A X2 VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B X2 VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2C X2 VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2D X2 VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* The pair's drain charge couples inn straight into D. This capacitor shrinks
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
XM6 VO X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 x IB, 2.5 uA
XM7 VO SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slow sink start
* The bias start-up sends about 25 uA down IB for 0.4 us at every wake. XM7 mirrored straight
* from IB then pulled VO to VSS within 40 ns, long before the first stage could bring X down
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
XCC ZC VO sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clamp VO to the summing node until ENG, so the amplifier wakes as a follower
XCN VOF ENGB inn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP VOF ENG inn VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback network
* Every arm is made of one unit segment, res_high_po 0.35 x 100 um (about 100 kOhm), drawn as
* one interleaved array. Gain = (Ra + Rb + Ra*Rb/Rc)/R1 = (75 + 75 + 75*75/4)/50 = 31.1.
* R1, 50 units from E to the summing node
XR1_1 E r1_1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_5 r1_4 r1_5 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_6 r1_5 r1_6 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_7 r1_6 r1_7 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_8 r1_7 r1_8 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_9 r1_8 r1_9 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_10 r1_9 r1_10 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_11 r1_10 r1_11 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_12 r1_11 r1_12 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_13 r1_12 r1_13 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_14 r1_13 r1_14 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_15 r1_14 r1_15 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_16 r1_15 r1_16 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_17 r1_16 r1_17 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_18 r1_17 r1_18 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_19 r1_18 r1_19 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_20 r1_19 r1_20 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_21 r1_20 r1_21 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_22 r1_21 r1_22 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_23 r1_22 r1_23 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_24 r1_23 r1_24 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_25 r1_24 r1_25 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_26 r1_25 r1_26 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_27 r1_26 r1_27 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_28 r1_27 r1_28 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_29 r1_28 r1_29 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_30 r1_29 r1_30 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_31 r1_30 r1_31 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_32 r1_31 r1_32 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_33 r1_32 r1_33 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_34 r1_33 r1_34 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_35 r1_34 r1_35 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_36 r1_35 r1_36 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_37 r1_36 r1_37 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_38 r1_37 r1_38 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_39 r1_38 r1_39 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_40 r1_39 r1_40 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_41 r1_40 r1_41 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_42 r1_41 r1_42 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_43 r1_42 r1_43 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_44 r1_43 r1_44 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_45 r1_44 r1_45 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_46 r1_45 r1_46 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_47 r1_46 r1_47 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_48 r1_47 r1_48 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_49 r1_48 r1_49 VSS sky130_fd_pr__res_high_po_0p35 L=100
XR1_50 r1_49 inn VSS sky130_fd_pr__res_high_po_0p35 L=100

* Ra, 75 units from VOF to the tee
XRA_1 VOF ra_1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_2 ra_1 ra_2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_3 ra_2 ra_3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_4 ra_3 ra_4 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_5 ra_4 ra_5 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_6 ra_5 ra_6 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_7 ra_6 ra_7 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_8 ra_7 ra_8 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_9 ra_8 ra_9 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_10 ra_9 ra_10 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_11 ra_10 ra_11 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_12 ra_11 ra_12 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_13 ra_12 ra_13 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_14 ra_13 ra_14 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_15 ra_14 ra_15 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_16 ra_15 ra_16 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_17 ra_16 ra_17 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_18 ra_17 ra_18 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_19 ra_18 ra_19 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_20 ra_19 ra_20 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_21 ra_20 ra_21 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_22 ra_21 ra_22 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_23 ra_22 ra_23 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_24 ra_23 ra_24 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_25 ra_24 ra_25 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_26 ra_25 ra_26 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_27 ra_26 ra_27 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_28 ra_27 ra_28 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_29 ra_28 ra_29 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_30 ra_29 ra_30 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_31 ra_30 ra_31 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_32 ra_31 ra_32 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_33 ra_32 ra_33 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_34 ra_33 ra_34 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_35 ra_34 ra_35 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_36 ra_35 ra_36 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_37 ra_36 ra_37 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_38 ra_37 ra_38 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_39 ra_38 ra_39 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_40 ra_39 ra_40 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_41 ra_40 ra_41 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_42 ra_41 ra_42 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_43 ra_42 ra_43 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_44 ra_43 ra_44 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_45 ra_44 ra_45 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_46 ra_45 ra_46 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_47 ra_46 ra_47 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_48 ra_47 ra_48 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_49 ra_48 ra_49 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_50 ra_49 ra_50 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_51 ra_50 ra_51 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_52 ra_51 ra_52 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_53 ra_52 ra_53 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_54 ra_53 ra_54 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_55 ra_54 ra_55 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_56 ra_55 ra_56 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_57 ra_56 ra_57 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_58 ra_57 ra_58 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_59 ra_58 ra_59 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_60 ra_59 ra_60 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_61 ra_60 ra_61 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_62 ra_61 ra_62 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_63 ra_62 ra_63 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_64 ra_63 ra_64 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_65 ra_64 ra_65 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_66 ra_65 ra_66 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_67 ra_66 ra_67 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_68 ra_67 ra_68 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_69 ra_68 ra_69 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_70 ra_69 ra_70 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_71 ra_70 ra_71 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_72 ra_71 ra_72 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_73 ra_72 ra_73 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_74 ra_73 ra_74 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRA_75 ra_74 tee VSS sky130_fd_pr__res_high_po_0p35 L=100

* Rb, 75 units from the tee to the summing node
XRB_1 tee rb_1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_7 rb_6 rb_7 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_8 rb_7 rb_8 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_9 rb_8 rb_9 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_10 rb_9 rb_10 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_11 rb_10 rb_11 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_12 rb_11 rb_12 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_13 rb_12 rb_13 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_14 rb_13 rb_14 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_15 rb_14 rb_15 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_16 rb_15 rb_16 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_17 rb_16 rb_17 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_18 rb_17 rb_18 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_19 rb_18 rb_19 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_20 rb_19 rb_20 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_21 rb_20 rb_21 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_22 rb_21 rb_22 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_23 rb_22 rb_23 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_24 rb_23 rb_24 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_25 rb_24 rb_25 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_26 rb_25 rb_26 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_27 rb_26 rb_27 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_28 rb_27 rb_28 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_29 rb_28 rb_29 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_30 rb_29 rb_30 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_31 rb_30 rb_31 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_32 rb_31 rb_32 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_33 rb_32 rb_33 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_34 rb_33 rb_34 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_35 rb_34 rb_35 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_36 rb_35 rb_36 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_37 rb_36 rb_37 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_38 rb_37 rb_38 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_39 rb_38 rb_39 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_40 rb_39 rb_40 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_41 rb_40 rb_41 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_42 rb_41 rb_42 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_43 rb_42 rb_43 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_44 rb_43 rb_44 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_45 rb_44 rb_45 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_46 rb_45 rb_46 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_47 rb_46 rb_47 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_48 rb_47 rb_48 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_49 rb_48 rb_49 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_50 rb_49 rb_50 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_51 rb_50 rb_51 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_52 rb_51 rb_52 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_53 rb_52 rb_53 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_54 rb_53 rb_54 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_55 rb_54 rb_55 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_56 rb_55 rb_56 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_57 rb_56 rb_57 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_58 rb_57 rb_58 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_59 rb_58 rb_59 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_60 rb_59 rb_60 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_61 rb_60 rb_61 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_62 rb_61 rb_62 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_63 rb_62 rb_63 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_64 rb_63 rb_64 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_65 rb_64 rb_65 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_66 rb_65 rb_66 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_67 rb_66 rb_67 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_68 rb_67 rb_68 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_69 rb_68 rb_69 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_70 rb_69 rb_70 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_71 rb_70 rb_71 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_72 rb_71 rb_72 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_73 rb_72 rb_73 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_74 rb_73 rb_74 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRB_75 rb_74 inn VSS sky130_fd_pr__res_high_po_0p35 L=100

* Rc, 4 units from the tee to VREF
XRC_1 tee rc_1 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRC_2 rc_1 rc_2 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRC_3 rc_2 rc_3 VSS sky130_fd_pr__res_high_po_0p35 L=100
XRC_4 rc_3 VREF VSS sky130_fd_pr__res_high_po_0p35 L=100

* compensated network
* R1*C1 = (Ra + Rb + Ra*Rb/Rc)*CF, so the feedback ratio holds up to the loop crossover once a
* driver conducts. C1 and CF are units of one MIM square for their ratio, top plates on the
* summing node. C1 has 33 units, not 31, because the drawn core adds 41 fF of wiring beside C1
* and 2.7 fF beside CF, which brings C1/CF to 30.9 against a gain of 31.1.
* R1*C1 is also the time constant VO settles with after the clamp opens, so the unit is small
* (2.97 um, about 19.5 fF).
XC1 inn E sky130_fd_pr__cap_mim_m3_1 W=2.97 L=2.97 m=33
XCF inn VOF sky130_fd_pr__cap_mim_m3_1 W=2.97 L=2.97 m=1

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

* pass switches from VOF
XPN1 VOF PASS gn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 VOF PASSB gn VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 VOF PASS gp VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 VOF PASSB gp VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switches to the rails
XKN gn PARK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP gp PARKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_core
