// padbalancer behavioural model, continuous in time (OpenVAF has no working event functions)
`include "constants.vams"
`include "disciplines.vams"

module padbalancer(vddl, vdd, vss, en, e);
    inout vddl, vdd, vss, en, e;
    electrical vddl, vdd, vss, en, e;
    electrical lag, awake;

    // window: threshold, slope per e-fold and specific current of each driver, referred to x
    parameter real x0_hi = 50e-3 from (0:1);
    parameter real slope_hi = 1.5e-3 from (0:inf);
    parameter real ispec_hi = 10e-6 from (0:inf);
    parameter real imax_hi = 1e-3 from (0:inf);
    parameter real x0_lo = 50e-3 from (0:1);
    parameter real slope_lo = 1.5e-3 from (0:inf);
    parameter real ispec_lo = 10e-6 from (0:inf);
    parameter real imax_lo = 1e-3 from (0:inf);

    // amplifier
    parameter real gain = 31 from (0:inf);
    parameter real tau_loop = 16e-6 from (0:inf);

    // electrode current at zero residue, positive into the electrode
    parameter real i_zero = 0;

    // supply currents
    parameter real idd_awake = 4.5e-6 from [0:inf);
    parameter real idd_asleep = 2e-9 from [0:inf);

    // wake-up and sleep
    parameter real t_wake = 35e-6 from (0:inf);
    parameter real t_sleep = 1e-6 from (0:inf);
    parameter real vddl_min = 1.0 from (0:inf);

    // smoothing widths
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real gate_width = 0.02 from (0:0.2);

    real vmid, x, u, z, ihi, ilo, enabled, tau, gate;

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 40)
                softplus = z;
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    analog function real step;
        input v, width;
        real v, width;
        begin
            step = 0.5 * (1 + tanh(v / width));
        end
    endfunction

    // a driver's full current, where VO meets the rail
    analog function real limit;
        input i, imax;
        real i, imax;
        begin
            limit = i / sqrt(1 + pow(i / imax, 2));
        end
    endfunction

    analog begin
        vmid = 0.5 * (V(vdd) + V(vss));
        x = V(e) - vmid;

        // VO follows x through the closed loop's first-order lag
        I(lag) <+ 1e-9 * (V(lag) - x) / tau_loop;
        I(lag) <+ ddt(1e-9 * V(lag));

        // a driver sees V(E) - VO = x + gain * lag, referred back through 1 + gain
        u = (x + gain * V(lag)) / (1 + gain);

        // EKV interpolation: exponential below the threshold, square law above, then the full current
        z = (u - x0_hi) / (2 * slope_hi);
        ihi = limit(ispec_hi * pow(softplus(z), 2), imax_hi);
        z = (-u - x0_lo) / (2 * slope_lo);
        ilo = limit(ispec_lo * pow(softplus(z), 2), imax_lo);

        // awake state: EN high with VDDL present, rises over t_wake, falls over t_sleep
        enabled = step(V(en, vss) - 0.5 * V(vddl, vss), logic_width)
                  * step(V(vddl, vss) - vddl_min, logic_width);
        tau = t_sleep + (t_wake / ln(2) - t_sleep) * step(enabled - V(awake), gate_width);
        I(awake) <+ 1e-9 * (V(awake) - enabled) / tau;
        I(awake) <+ ddt(1e-9 * V(awake));
        gate = step(V(awake) - 0.5, gate_width);

        // MP sinks from E to VSS, MN sources from VDD into E
        I(e, vss) <+ gate * ihi;
        I(vdd, e) <+ gate * ilo + i_zero;
        I(vdd, vss) <+ idd_asleep + (idd_awake - idd_asleep) * gate;
    end
endmodule
