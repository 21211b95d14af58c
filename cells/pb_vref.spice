* pb_vref: switched res_high_po divider buffered to VREF by a unity-gain pb_ota

.subckt pb_vref VDD VSS EN5 EN5B IB VREF VREFS MID

* Only the top of the divider is switched, so MID rests at VSS in sleep rather
* than floating. The switch's 0.5 kOhm skews MID by -0.12 mV at every corner.
* L=1 against GIDL, W for 0.1 mV of skew
XSW TOP EN5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* upper half, 50 units of 100 kOhm
XRU01 TOP U01 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU02 U01 U02 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU03 U02 U03 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU04 U03 U04 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU05 U04 U05 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU06 U05 U06 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU07 U06 U07 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU08 U07 U08 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU09 U08 U09 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU10 U09 U10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU11 U10 U11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU12 U11 U12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU13 U12 U13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU14 U13 U14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU15 U14 U15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU16 U15 U16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU17 U16 U17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU18 U17 U18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU19 U18 U19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU20 U19 U20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU21 U20 U21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU22 U21 U22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU23 U22 U23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU24 U23 U24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU25 U24 U25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU26 U25 U26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU27 U26 U27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU28 U27 U28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU29 U28 U29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU30 U29 U30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU31 U30 U31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU32 U31 U32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU33 U32 U33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU34 U33 U34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU35 U34 U35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU36 U35 U36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU37 U36 U37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU38 U37 U38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU39 U38 U39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU40 U39 U40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU41 U40 U41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU42 U41 U42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU43 U42 U43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU44 U43 U44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU45 U44 U45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU46 U45 U46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU47 U46 U47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU48 U47 U48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU49 U48 U49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRU50 U49 MID VSS sky130_fd_pr__res_high_po_0p35 l=100

* lower half, 50 units of 100 kOhm
XRL01 MID L01 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL02 L01 L02 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL03 L02 L03 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL04 L03 L04 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL05 L04 L05 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL06 L05 L06 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL07 L06 L07 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL08 L07 L08 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL09 L08 L09 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL10 L09 L10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL11 L10 L11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL12 L11 L12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL13 L12 L13 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL14 L13 L14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL15 L14 L15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL16 L15 L16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL17 L16 L17 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL18 L17 L18 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL19 L18 L19 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL20 L19 L20 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL21 L20 L21 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL22 L21 L22 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL23 L22 L23 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL24 L23 L24 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL25 L24 L25 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL26 L25 L26 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL27 L26 L27 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL28 L27 L28 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL29 L28 L29 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL30 L29 L30 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL31 L30 L31 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL32 L31 L32 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL33 L32 L33 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL34 L33 L34 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL35 L34 L35 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL36 L35 L36 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL37 L36 L37 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL38 L37 L38 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL39 L38 L39 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL40 L39 L40 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL41 L40 L41 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL42 L41 L42 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL43 L42 L43 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL44 L43 L44 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL45 L44 L45 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL46 L45 L46 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL47 L46 L47 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL48 L47 L48 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL49 L48 L49 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL50 L49 VSS VSS sky130_fd_pr__res_high_po_0p35 l=100

* buffer, sensing VREF at its load through VREFS
XBUF VDD VSS MID VREFS VREF IB pb_ota

* MID sits at 2.5 MOhm, so the buffer's own input pair drags it along at
* 1 MHz and the loop loses 5 deg. This capacitor holds it still.
* 0.25 pF, costs 2 us of wake
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* wire estimate
CWM MID VSS 5f
CWV VREF VSS 10f

.ends pb_vref
