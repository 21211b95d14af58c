* longrun: the model over many stimulation cycles, residue at the end of every gap
.param cycles=1000 vdl0=0.2 anodic=0.8m cathodic=0.8m cathodic_step=0.08m
.model pbmodel padbalancer

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Ndut vddl vdd 0 en e 0 0 0 ioc pbmodel
Vioc ioc 0 0.9

* EN low for the first 210 us of every 10 ms cycle
Ven ensrc 0 PULSE(0 {vddl} 210u 5n 5n {10m - 210u - 10n} 10m)
Ren ensrc en 1k

Rs e el 2k
Cdl el ret 2.2u
Vret ret 0 {vdd/2}
.ic v(el)={vdd/2 + vdl0}

* cathodic 100 us, then anodic 100 us; the cathodic amplitude is raised by the step for
* 100 cycles and lowered by it for the next 100
Vcathodic cathodic 0 PULSE(0 1 10u 1u 1u 99u 10m)
Vblock block 0 PULSE(1 -1 1 1u 1u {1 - 2u} 2)
Bcathodic ret e I = -v(cathodic) * ({cathodic} + {cathodic_step} * v(block))
Ianodic ret e PULSE(0 {anodic} 110u 1u 1u 99u 10m)
Rstim e ret 10Meg

* one point a cycle, at the end of each gap; the step is capped apart from the print step
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(el) v(ret)
tran 10m 10 0 50u
let residue = v(el) - v(ret)
wrdata longrun.dat residue
.endc
.end
