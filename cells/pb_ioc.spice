* pb_ioc: degenerated transconductor from VP - VREF to IOC, class AB, output gates held in sleep
.subckt pb_ioc VDD VSS VP VREF IB EN5 EN5B OC5 OC5B IOC

* bias in, 50 nA
* weak inversion, 0.6 V at 50 nA
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The bias collapses within tens of ns of EN5 falling. The filter keeps the stage moving
* slowly while the hold switches open, and it eats the bias start-up surge at wake.
* 10 units of 100 kOhm and 2 pF, 2 us
XRF1 IB rf1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRF10 rf9 VBF VSS sky130_fd_pr__res_high_po_0p35 l=100
XCF VBF VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 m=1
* 31 nA into the pfet diode
XMX VBP VBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pfet bias, L=8 for matching
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails, 31 nA each
XMTA SA VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB SB VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerated pair
* Each pfet sits in its own well tied to its source. The VREF side's source must leave the
* full-scale drop across the degeneration below VDD at 4.5 V, and a body at VDD would cost
* 0.5 V of that.
* wide for weak inversion, low Vsg
XMPA X VP SA SA sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB NB VREF SB SB sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 474 units, 47.6 MOhm, and G2 = 2 / (R + 2/gm) = 40 nS at tt
XRD1 SA rd1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD9 rd8 rd9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD10 rd9 rd10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD11 rd10 rd11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD12 rd11 rd12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD13 rd12 rd13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD14 rd13 rd14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD15 rd14 rd15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD16 rd15 rd16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD17 rd16 rd17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD18 rd17 rd18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD19 rd18 rd19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD20 rd19 rd20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD21 rd20 rd21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD22 rd21 rd22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD23 rd22 rd23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD24 rd23 rd24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD25 rd24 rd25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD26 rd25 rd26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD27 rd26 rd27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD28 rd27 rd28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD29 rd28 rd29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD30 rd29 rd30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD31 rd30 rd31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD32 rd31 rd32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD33 rd32 rd33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD34 rd33 rd34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD35 rd34 rd35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD36 rd35 rd36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD37 rd36 rd37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD38 rd37 rd38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD39 rd38 rd39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD40 rd39 rd40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD41 rd40 rd41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD42 rd41 rd42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD43 rd42 rd43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD44 rd43 rd44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD45 rd44 rd45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD46 rd45 rd46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD47 rd46 rd47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD48 rd47 rd48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD49 rd48 rd49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD50 rd49 rd50 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD51 rd50 rd51 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD52 rd51 rd52 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD53 rd52 rd53 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD54 rd53 rd54 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD55 rd54 rd55 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD56 rd55 rd56 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD57 rd56 rd57 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD58 rd57 rd58 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD59 rd58 rd59 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD60 rd59 rd60 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD61 rd60 rd61 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD62 rd61 rd62 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD63 rd62 rd63 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD64 rd63 rd64 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD65 rd64 rd65 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD66 rd65 rd66 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD67 rd66 rd67 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD68 rd67 rd68 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD69 rd68 rd69 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD70 rd69 rd70 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD71 rd70 rd71 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD72 rd71 rd72 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD73 rd72 rd73 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD74 rd73 rd74 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD75 rd74 rd75 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD76 rd75 rd76 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD77 rd76 rd77 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD78 rd77 rd78 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD79 rd78 rd79 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD80 rd79 rd80 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD81 rd80 rd81 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD82 rd81 rd82 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD83 rd82 rd83 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD84 rd83 rd84 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD85 rd84 rd85 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD86 rd85 rd86 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD87 rd86 rd87 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD88 rd87 rd88 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD89 rd88 rd89 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD90 rd89 rd90 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD91 rd90 rd91 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD92 rd91 rd92 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD93 rd92 rd93 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD94 rd93 rd94 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD95 rd94 rd95 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD96 rd95 rd96 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD97 rd96 rd97 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD98 rd97 rd98 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD99 rd98 rd99 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD100 rd99 rd100 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD101 rd100 rd101 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD102 rd101 rd102 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD103 rd102 rd103 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD104 rd103 rd104 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD105 rd104 rd105 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD106 rd105 rd106 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD107 rd106 rd107 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD108 rd107 rd108 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD109 rd108 rd109 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD110 rd109 rd110 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD111 rd110 rd111 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD112 rd111 rd112 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD113 rd112 rd113 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD114 rd113 rd114 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD115 rd114 rd115 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD116 rd115 rd116 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD117 rd116 rd117 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD118 rd117 rd118 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD119 rd118 rd119 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD120 rd119 rd120 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD121 rd120 rd121 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD122 rd121 rd122 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD123 rd122 rd123 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD124 rd123 rd124 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD125 rd124 rd125 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD126 rd125 rd126 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD127 rd126 rd127 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD128 rd127 rd128 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD129 rd128 rd129 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD130 rd129 rd130 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD131 rd130 rd131 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD132 rd131 rd132 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD133 rd132 rd133 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD134 rd133 rd134 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD135 rd134 rd135 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD136 rd135 rd136 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD137 rd136 rd137 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD138 rd137 rd138 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD139 rd138 rd139 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD140 rd139 rd140 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD141 rd140 rd141 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD142 rd141 rd142 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD143 rd142 rd143 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD144 rd143 rd144 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD145 rd144 rd145 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD146 rd145 rd146 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD147 rd146 rd147 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD148 rd147 rd148 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD149 rd148 rd149 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD150 rd149 rd150 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD151 rd150 rd151 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD152 rd151 rd152 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD153 rd152 rd153 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD154 rd153 rd154 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD155 rd154 rd155 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD156 rd155 rd156 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD157 rd156 rd157 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD158 rd157 rd158 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD159 rd158 rd159 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD160 rd159 rd160 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD161 rd160 rd161 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD162 rd161 rd162 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD163 rd162 rd163 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD164 rd163 rd164 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD165 rd164 rd165 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD166 rd165 rd166 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD167 rd166 rd167 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD168 rd167 rd168 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD169 rd168 rd169 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD170 rd169 rd170 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD171 rd170 rd171 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD172 rd171 rd172 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD173 rd172 rd173 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD174 rd173 rd174 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD175 rd174 rd175 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD176 rd175 rd176 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD177 rd176 rd177 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD178 rd177 rd178 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD179 rd178 rd179 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD180 rd179 rd180 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD181 rd180 rd181 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD182 rd181 rd182 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD183 rd182 rd183 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD184 rd183 rd184 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD185 rd184 rd185 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD186 rd185 rd186 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD187 rd186 rd187 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD188 rd187 rd188 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD189 rd188 rd189 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD190 rd189 rd190 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD191 rd190 rd191 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD192 rd191 rd192 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD193 rd192 rd193 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD194 rd193 rd194 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD195 rd194 rd195 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD196 rd195 rd196 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD197 rd196 rd197 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD198 rd197 rd198 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD199 rd198 rd199 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD200 rd199 rd200 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD201 rd200 rd201 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD202 rd201 rd202 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD203 rd202 rd203 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD204 rd203 rd204 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD205 rd204 rd205 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD206 rd205 rd206 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD207 rd206 rd207 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD208 rd207 rd208 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD209 rd208 rd209 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD210 rd209 rd210 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD211 rd210 rd211 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD212 rd211 rd212 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD213 rd212 rd213 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD214 rd213 rd214 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD215 rd214 rd215 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD216 rd215 rd216 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD217 rd216 rd217 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD218 rd217 rd218 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD219 rd218 rd219 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD220 rd219 rd220 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD221 rd220 rd221 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD222 rd221 rd222 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD223 rd222 rd223 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD224 rd223 rd224 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD225 rd224 rd225 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD226 rd225 rd226 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD227 rd226 rd227 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD228 rd227 rd228 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD229 rd228 rd229 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD230 rd229 rd230 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD231 rd230 rd231 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD232 rd231 rd232 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD233 rd232 rd233 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD234 rd233 rd234 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD235 rd234 rd235 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD236 rd235 rd236 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD237 rd236 rd237 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD238 rd237 rd238 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD239 rd238 rd239 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD240 rd239 rd240 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD241 rd240 rd241 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD242 rd241 rd242 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD243 rd242 rd243 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD244 rd243 rd244 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD245 rd244 rd245 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD246 rd245 rd246 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD247 rd246 rd247 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD248 rd247 rd248 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD249 rd248 rd249 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD250 rd249 rd250 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD251 rd250 rd251 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD252 rd251 rd252 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD253 rd252 rd253 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD254 rd253 rd254 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD255 rd254 rd255 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD256 rd255 rd256 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD257 rd256 rd257 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD258 rd257 rd258 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD259 rd258 rd259 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD260 rd259 rd260 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD261 rd260 rd261 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD262 rd261 rd262 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD263 rd262 rd263 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD264 rd263 rd264 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD265 rd264 rd265 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD266 rd265 rd266 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD267 rd266 rd267 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD268 rd267 rd268 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD269 rd268 rd269 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD270 rd269 rd270 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD271 rd270 rd271 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD272 rd271 rd272 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD273 rd272 rd273 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD274 rd273 rd274 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD275 rd274 rd275 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD276 rd275 rd276 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD277 rd276 rd277 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD278 rd277 rd278 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD279 rd278 rd279 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD280 rd279 rd280 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD281 rd280 rd281 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD282 rd281 rd282 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD283 rd282 rd283 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD284 rd283 rd284 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD285 rd284 rd285 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD286 rd285 rd286 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD287 rd286 rd287 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD288 rd287 rd288 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD289 rd288 rd289 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD290 rd289 rd290 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD291 rd290 rd291 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD292 rd291 rd292 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD293 rd292 rd293 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD294 rd293 rd294 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD295 rd294 rd295 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD296 rd295 rd296 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD297 rd296 rd297 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD298 rd297 rd298 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD299 rd298 rd299 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD300 rd299 rd300 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD301 rd300 rd301 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD302 rd301 rd302 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD303 rd302 rd303 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD304 rd303 rd304 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD305 rd304 rd305 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD306 rd305 rd306 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD307 rd306 rd307 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD308 rd307 rd308 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD309 rd308 rd309 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD310 rd309 rd310 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD311 rd310 rd311 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD312 rd311 rd312 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD313 rd312 rd313 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD314 rd313 rd314 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD315 rd314 rd315 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD316 rd315 rd316 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD317 rd316 rd317 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD318 rd317 rd318 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD319 rd318 rd319 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD320 rd319 rd320 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD321 rd320 rd321 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD322 rd321 rd322 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD323 rd322 rd323 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD324 rd323 rd324 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD325 rd324 rd325 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD326 rd325 rd326 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD327 rd326 rd327 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD328 rd327 rd328 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD329 rd328 rd329 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD330 rd329 rd330 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD331 rd330 rd331 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD332 rd331 rd332 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD333 rd332 rd333 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD334 rd333 rd334 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD335 rd334 rd335 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD336 rd335 rd336 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD337 rd336 rd337 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD338 rd337 rd338 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD339 rd338 rd339 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD340 rd339 rd340 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD341 rd340 rd341 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD342 rd341 rd342 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD343 rd342 rd343 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD344 rd343 rd344 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD345 rd344 rd345 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD346 rd345 rd346 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD347 rd346 rd347 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD348 rd347 rd348 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD349 rd348 rd349 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD350 rd349 rd350 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD351 rd350 rd351 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD352 rd351 rd352 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD353 rd352 rd353 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD354 rd353 rd354 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD355 rd354 rd355 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD356 rd355 rd356 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD357 rd356 rd357 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD358 rd357 rd358 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD359 rd358 rd359 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD360 rd359 rd360 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD361 rd360 rd361 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD362 rd361 rd362 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD363 rd362 rd363 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD364 rd363 rd364 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD365 rd364 rd365 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD366 rd365 rd366 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD367 rd366 rd367 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD368 rd367 rd368 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD369 rd368 rd369 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD370 rd369 rd370 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD371 rd370 rd371 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD372 rd371 rd372 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD373 rd372 rd373 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD374 rd373 rd374 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD375 rd374 rd375 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD376 rd375 rd376 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD377 rd376 rd377 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD378 rd377 rd378 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD379 rd378 rd379 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD380 rd379 rd380 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD381 rd380 rd381 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD382 rd381 rd382 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD383 rd382 rd383 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD384 rd383 rd384 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD385 rd384 rd385 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD386 rd385 rd386 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD387 rd386 rd387 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD388 rd387 rd388 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD389 rd388 rd389 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD390 rd389 rd390 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD391 rd390 rd391 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD392 rd391 rd392 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD393 rd392 rd393 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD394 rd393 rd394 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD395 rd394 rd395 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD396 rd395 rd396 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD397 rd396 rd397 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD398 rd397 rd398 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD399 rd398 rd399 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD400 rd399 rd400 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD401 rd400 rd401 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD402 rd401 rd402 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD403 rd402 rd403 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD404 rd403 rd404 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD405 rd404 rd405 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD406 rd405 rd406 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD407 rd406 rd407 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD408 rd407 rd408 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD409 rd408 rd409 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD410 rd409 rd410 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD411 rd410 rd411 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD412 rd411 rd412 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD413 rd412 rd413 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD414 rd413 rd414 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD415 rd414 rd415 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD416 rd415 rd416 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD417 rd416 rd417 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD418 rd417 rd418 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD419 rd418 rd419 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD420 rd419 rd420 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD421 rd420 rd421 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD422 rd421 rd422 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD423 rd422 rd423 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD424 rd423 rd424 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD425 rd424 rd425 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD426 rd425 rd426 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD427 rd426 rd427 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD428 rd427 rd428 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD429 rd428 rd429 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD430 rd429 rd430 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD431 rd430 rd431 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD432 rd431 rd432 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD433 rd432 rd433 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD434 rd433 rd434 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD435 rd434 rd435 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD436 rd435 rd436 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD437 rd436 rd437 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD438 rd437 rd438 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD439 rd438 rd439 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD440 rd439 rd440 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD441 rd440 rd441 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD442 rd441 rd442 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD443 rd442 rd443 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD444 rd443 rd444 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD445 rd444 rd445 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD446 rd445 rd446 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD447 rd446 rd447 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD448 rd447 rd448 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD449 rd448 rd449 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD450 rd449 rd450 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD451 rd450 rd451 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD452 rd451 rd452 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD453 rd452 rd453 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD454 rd453 rd454 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD455 rd454 rd455 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD456 rd455 rd456 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD457 rd456 rd457 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD458 rd457 rd458 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD459 rd458 rd459 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD460 rd459 rd460 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD461 rd460 rd461 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD462 rd461 rd462 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD463 rd462 rd463 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD464 rd463 rd464 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD465 rd464 rd465 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD466 rd465 rd466 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD467 rd466 rd467 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD468 rd467 rd468 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD469 rd468 rd469 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD470 rd469 rd470 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD471 rd470 rd471 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD472 rd471 rd472 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD473 rd472 rd473 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRD474 rd473 SB VSS sky130_fd_pr__res_high_po_0p35 l=100

* VREF side's current pulled out of X
XMNB NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class AB split of the net current at X
* The stack sets VGN - VGP to one nfet and one pfet gate drop at IQ, so XMCN and XMCP idle
* at IQ and the output idles at IQ in both devices, held through sleep.
* stack current, sized for 4 nA
XMQ VGN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN VGN VGN Y VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP VGP VGP Y Y sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD VGP VGP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current into X leaves through XMCN
XMCN DNP VGN X VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current out of X leaves through XMCP
XMCP DPN VGP X X sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source side, degenerated mirror
* 5 MOhm each, cuts the held gate's sensitivity to 0.17 nA per mV at 40 nA
XMDP DNP DNP RPD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPD1 VDD rpd1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD5 rpd4 rpd5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD6 rpd5 rpd6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD7 rpd6 rpd7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD8 rpd7 rpd8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD9 rpd8 rpd9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD10 rpd9 rpd10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD11 rpd10 rpd11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD12 rpd11 rpd12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD13 rpd12 rpd13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD14 rpd13 rpd14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD15 rpd14 rpd15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD16 rpd15 rpd16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD17 rpd16 rpd17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD18 rpd17 rpd18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD19 rpd18 rpd19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD20 rpd19 rpd20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD21 rpd20 rpd21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD22 rpd21 rpd22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD23 rpd22 rpd23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD24 rpd23 rpd24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD25 rpd24 rpd25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD26 rpd25 rpd26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD27 rpd26 rpd27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD28 rpd27 rpd28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD29 rpd28 rpd29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD30 rpd29 rpd30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD31 rpd30 rpd31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD32 rpd31 rpd32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD33 rpd32 rpd33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD34 rpd33 rpd34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD35 rpd34 rpd35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD36 rpd35 rpd36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD37 rpd36 rpd37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD38 rpd37 rpd38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD39 rpd38 rpd39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD40 rpd39 rpd40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD41 rpd40 rpd41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD42 rpd41 rpd42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD43 rpd42 rpd43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD44 rpd43 rpd44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD45 rpd44 rpd45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD46 rpd45 rpd46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD47 rpd46 rpd47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD48 rpd47 rpd48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD49 rpd48 rpd49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPD50 rpd49 RPD VSS sky130_fd_pr__res_high_po_0p35 l=100
XMOP IOC GP RPO VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPO1 VDD rpo1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO2 rpo1 rpo2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO3 rpo2 rpo3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO4 rpo3 rpo4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO5 rpo4 rpo5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO6 rpo5 rpo6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO7 rpo6 rpo7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO8 rpo7 rpo8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO9 rpo8 rpo9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO10 rpo9 rpo10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO11 rpo10 rpo11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO12 rpo11 rpo12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO13 rpo12 rpo13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO14 rpo13 rpo14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO15 rpo14 rpo15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO16 rpo15 rpo16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO17 rpo16 rpo17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO18 rpo17 rpo18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO19 rpo18 rpo19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO20 rpo19 rpo20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO21 rpo20 rpo21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO22 rpo21 rpo22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO23 rpo22 rpo23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO24 rpo23 rpo24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO25 rpo24 rpo25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO26 rpo25 rpo26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO27 rpo26 rpo27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO28 rpo27 rpo28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO29 rpo28 rpo29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO30 rpo29 rpo30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO31 rpo30 rpo31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO32 rpo31 rpo32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO33 rpo32 rpo33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO34 rpo33 rpo34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO35 rpo34 rpo35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO36 rpo35 rpo36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO37 rpo36 rpo37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO38 rpo37 rpo38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO39 rpo38 rpo39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO40 rpo39 rpo40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO41 rpo40 rpo41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO42 rpo41 rpo42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO43 rpo42 rpo43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO44 rpo43 rpo44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO45 rpo44 rpo45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO46 rpo45 rpo46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO47 rpo46 rpo47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO48 rpo47 rpo48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO49 rpo48 rpo49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRPO50 rpo49 RPO VSS sky130_fd_pr__res_high_po_0p35 l=100

* sink side, degenerated mirror
* Only 2 MOhm each, so XMON stays saturated at full scale with IOC at 0.3 V.
XMDN DPN DPN RND VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRND1 RND rnd1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND2 rnd1 rnd2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND3 rnd2 rnd3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND4 rnd3 rnd4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND5 rnd4 rnd5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND6 rnd5 rnd6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND7 rnd6 rnd7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND8 rnd7 rnd8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND9 rnd8 rnd9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND10 rnd9 rnd10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND11 rnd10 rnd11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND12 rnd11 rnd12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND13 rnd12 rnd13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND14 rnd13 rnd14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND15 rnd14 rnd15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND16 rnd15 rnd16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND17 rnd16 rnd17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND18 rnd17 rnd18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND19 rnd18 rnd19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRND20 rnd19 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
XMON IOC GN RNO VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNO1 RNO rno1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO2 rno1 rno2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO3 rno2 rno3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO4 rno3 rno4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO5 rno4 rno5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO6 rno5 rno6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO7 rno6 rno7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO8 rno7 rno8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO9 rno8 rno9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO10 rno9 rno10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO11 rno10 rno11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO12 rno11 rno12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO13 rno12 rno13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO14 rno13 rno14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO15 rno14 rno15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO16 rno15 rno16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO17 rno16 rno17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO18 rno17 rno18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO19 rno18 rno19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRNO20 rno19 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* hold
* The switches open within 10 ns of EN5 falling. GP and GN carry 4 pF each, so they cannot
* follow the collapsing bias in that time.
XSWP DNP EN5B GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWN DPN EN5 GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCHP GP VDD sky130_fd_pr__cap_mim_m3_1 W=45 L=45 m=1
XCHN GN VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 m=1

* park with OC5 low
XPKP GP OC5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKN GN OC5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKT VBP OC5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKB VBF OC5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
CWX X VSS 5f
CWSA SA VSS 5f
CWSB SB VSS 5f
CWDNP DNP VSS 5f
CWDPN DPN VSS 5f
CWGP GP VSS 5f
CWGN GN VSS 5f
CWIOC IOC VSS 5f

.ends pb_ioc
