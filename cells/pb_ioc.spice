* pb_ioc: degenerated transconductor from VP - VREF to IOC, class AB, output gates held in sleep
.subckt pb_ioc VDD VSS VP VREF IB EN5 EN5B OC5 OC5B IOC

* bias in, 50 nA
* weak inversion, 0.6 V at 50 nA
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The bias collapses within tens of ns of EN5 falling. The filter keeps the stage moving
* slowly while the hold switches open, and it eats the bias start-up surge at wake.
* 2 units of 500 kOhm and 2 pF, 2 us
XRF1 IB rf1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRF2 rf1 VBF VSS sky130_fd_pr__res_high_po_0p35 l=500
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
* 79 units of 600 um, 47.6 MOhm, and G2 = 2 / (R + 2/gm) = 40 nS at tt
* The chains of this block are long units rather than the core's 100 um segment. They carry DC
* only, and every bench simulates them, so fewer nodes keep the whole-circuit benches fast.
XRD1 SA rd1 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD9 rd8 rd9 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD10 rd9 rd10 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD11 rd10 rd11 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD12 rd11 rd12 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD13 rd12 rd13 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD14 rd13 rd14 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD15 rd14 rd15 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD16 rd15 rd16 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD17 rd16 rd17 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD18 rd17 rd18 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD19 rd18 rd19 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD20 rd19 rd20 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD21 rd20 rd21 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD22 rd21 rd22 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD23 rd22 rd23 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD24 rd23 rd24 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD25 rd24 rd25 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD26 rd25 rd26 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD27 rd26 rd27 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD28 rd27 rd28 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD29 rd28 rd29 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD30 rd29 rd30 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD31 rd30 rd31 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD32 rd31 rd32 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD33 rd32 rd33 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD34 rd33 rd34 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD35 rd34 rd35 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD36 rd35 rd36 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD37 rd36 rd37 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD38 rd37 rd38 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD39 rd38 rd39 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD40 rd39 rd40 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD41 rd40 rd41 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD42 rd41 rd42 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD43 rd42 rd43 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD44 rd43 rd44 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD45 rd44 rd45 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD46 rd45 rd46 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD47 rd46 rd47 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD48 rd47 rd48 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD49 rd48 rd49 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD50 rd49 rd50 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD51 rd50 rd51 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD52 rd51 rd52 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD53 rd52 rd53 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD54 rd53 rd54 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD55 rd54 rd55 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD56 rd55 rd56 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD57 rd56 rd57 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD58 rd57 rd58 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD59 rd58 rd59 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD60 rd59 rd60 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD61 rd60 rd61 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD62 rd61 rd62 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD63 rd62 rd63 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD64 rd63 rd64 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD65 rd64 rd65 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD66 rd65 rd66 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD67 rd66 rd67 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD68 rd67 rd68 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD69 rd68 rd69 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD70 rd69 rd70 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD71 rd70 rd71 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD72 rd71 rd72 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD73 rd72 rd73 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD74 rd73 rd74 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD75 rd74 rd75 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD76 rd75 rd76 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD77 rd76 rd77 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD78 rd77 rd78 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD79 rd78 SB VSS sky130_fd_pr__res_high_po_0p35 l=600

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
XRPD1 VDD rpd1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD5 rpd4 rpd5 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD6 rpd5 rpd6 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD7 rpd6 rpd7 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD8 rpd7 rpd8 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD9 rpd8 rpd9 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPD10 rpd9 RPD VSS sky130_fd_pr__res_high_po_0p35 l=500
XMOP IOC GP RPO VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPO1 VDD rpo1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO2 rpo1 rpo2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO3 rpo2 rpo3 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO4 rpo3 rpo4 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO5 rpo4 rpo5 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO6 rpo5 rpo6 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO7 rpo6 rpo7 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO8 rpo7 rpo8 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO9 rpo8 rpo9 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRPO10 rpo9 RPO VSS sky130_fd_pr__res_high_po_0p35 l=500

* sink side, degenerated mirror
* Only 2 MOhm each, so XMON stays saturated at full scale with IOC at 0.3 V.
XMDN DPN DPN RND VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRND1 RND rnd1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRND2 rnd1 rnd2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRND3 rnd2 rnd3 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRND4 rnd3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
XMON IOC GN RNO VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRNO1 RNO rno1 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRNO2 rno1 rno2 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRNO3 rno2 rno3 VSS sky130_fd_pr__res_high_po_0p35 l=500
XRNO4 rno3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500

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
