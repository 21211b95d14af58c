* pb_amp: inverting amplifier with T-network feedback and wake clamp
.subckt pb_amp VDD VSS E VREF VO VOF ENG ENGB IB

XOTA VDD VSS VREF inn VO IB pb_ota

* clamp VO to the summing node until ENG, so the amplifier wakes as a follower
XCN VOF ENGB inn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP VOF ENG inn VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* every arm is made of one unit segment, res_high_po 0.35 x 100 um, about 100 kOhm,
* so the benches see the distributed line as drawn
* gain = (Ra + Rb + Ra*Rb/Rc)/R1 = (75 + 75 + 75*75/4)/50 = 31.1

* VO is the OTA output and VOF the feedback side. pb_core joins them, and the loop
* benches break the loop there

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

* compensated network: R1*C1 = (Ra+Rb+Ra*Rb/Rc)*CF, so the feedback ratio holds up to
* the loop crossover once a driver conducts, whatever the summing node's own capacitance
XC1 E inn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XCF VOF inn sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 m=1

* wire estimate
CWINN inn VSS 20f
CWVO VOF VSS 20f

.ends pb_amp
