* pi_gain: change of VP over one 280 us window per mV of IN - VREF, pb_pi alone
* Two copies of the cell run side by side, one at IN = VREF + 20 mV and one at VREF - 20 mV,
* so the switch charge and the follower's offset cancel in the difference. Each copy has its
* own 50 nA bias source, and both stacks start at VREF (RST5 stays low).

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vinp inp vref 20m
Vinn inn vref -20m
Ibp vdd ibp 50n
Ibn vdd ibn 50n

* proportional reset from 5 to 25 us, window from 30 to 310 us
Vpr pr5 0 PULSE(0 {vdd} 5u 10n 10n 20u 1)
Vprb pr5b 0 PULSE({vdd} 0 5u 10n 10n 20u 1)
Vsw sw5 0 PULSE(0 {vdd} 30u 10n 10n 280u 1)
Vswb sw5b 0 PULSE({vdd} 0 30u 10n 10n 280u 1)
Vrst rst5 0 0
Vrstb rst5b 0 {vdd}

Xpos vdd 0 inp vref sw5 sw5b pr5 pr5b rst5 rst5b ibp vintp vpp pb_pi
Xneg vdd 0 inn vref sw5 sw5b pr5 pr5b rst5 rst5b ibn vintn vpn pb_pi

.ic v(vintp)={vdd/2} v(vpp)={vdd/2} v(vintn)={vdd/2} v(vpn)={vdd/2}

.control
set num_threads=1
save vpp vpn
tran 0.2u 320u
meas tran vp_start_pos find v(vpp) at=29u
meas tran vp_end_pos find v(vpp) at=318u
meas tran vp_start_neg find v(vpn) at=29u
meas tran vp_end_neg find v(vpn) at=318u
let step_pos = (vp_end_pos - vp_start_pos) * 1000
let step_neg = (vp_end_neg - vp_start_neg) * 1000
let gain = (step_pos - step_neg) / 40
echo "dvp_pos_mv = $&step_pos"
echo "dvp_neg_mv = $&step_neg"
echo "gain_vv = $&gain"
.endc
.end
