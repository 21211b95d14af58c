* window: electrode current against V(E), awake, slow triangular sweep
.include cells/pb_vref.spice
.include cells/padbalancer.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Xdut vddl vdd 0 en e 0 0 0 ioc padbalancer
* track off: OCEN, SMP and RST low, IOC held at the stimulator's bias node
Vioc ioc 0 0.9
Ven ensrc 0 PWL(0 0 10u 0 10.005u {vddl})
Ren ensrc en 1k
Vmid mid 0 {vdd/2}
* awake for 200 us, then down to -150 mV, up to +150 mV and back to 0, so each edge
* is crossed once each way; nothing is saved before the sweep starts
Ve e mid PWL(0 0 200u 0 1.7m -0.15 4.7m 0.15 6.2m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 6.2m 0.2m 5u
let x = v(e) - v(mid)
let isink = -i(Ve)
let delta = v(xdut.vref) - v(mid)
wrdata window.dat x isink delta
.endc
.end
