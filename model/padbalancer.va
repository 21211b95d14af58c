// padbalancer behavioural model, continuous in time (OpenVAF has no working event functions)
`include "constants.vams"
`include "disciplines.vams"

module padbalancer(vddl, vdd, vss, en, e, ocen, smp, rst, ioc);
    inout vddl, vdd, vss, en, e, ocen, smp, rst, ioc;
    electrical vddl, vdd, vss, en, e, ocen, smp, rst, ioc;
    electrical lag, awake, wint, wp, held;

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
    parameter real idd_track = 0.5e-6 from [0:inf);

    // wake-up and sleep
    parameter real t_wake = 35e-6 from (0:inf);
    parameter real t_sleep = 1e-6 from (0:inf);
    parameter real vddl_min = 1.0 from (0:inf);

    // track: Gm over C_int, C_int over C_p, Gm's input scale and offset
    parameter real gm_int = 15e3 from (0:inf);
    parameter real cp_ratio = 6 from (0:inf);
    parameter real x_sat = 70e-3 from (0:inf);
    parameter real x_null = 0;

    // track: V_int's leak, a constant part and one towards VREF that saturates past leak_v
    parameter real leak_c = 0;
    parameter real leak_l = 0;
    parameter real leak_v = 50e-3 from (0:inf);

    // track: output stage, its full scale each way, its hold and its settling
    parameter real g2 = 40e-9 from (0:inf);
    parameter real ioc_src = 46e-9 from (0:inf);
    parameter real ioc_snk = 46e-9 from (0:inf);
    parameter real hold_shift = 0;
    parameter real tau_hold = 1e-3 from (0:inf);
    parameter real tau_ioc = 5e-6 from (0:inf);
    parameter real tau_reset = 1e-6 from (0:inf);

    // integrator state at the operating point, for a run that starts part-way
    parameter real wint0 = 0;
    parameter real wp0 = 0;

    // smoothing widths
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real gate_width = 0.02 from (0:0.2);

    real vmid, x, u, z, ihi, ilo, enabled, tau, gate, logic, vhalf;
    real track, sample, clear, window, preset, drive, running, wanted, target, limit_now, iout, isrc;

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

    // IOC's full scale, a sharper knee than a driver's
    analog function real clip;
        input i, imax;
        real i, imax;
        begin
            clip = i / pow(1 + pow(i / imax, 4), 0.25);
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
        vhalf = 0.5 * V(vddl, vss);
        logic = step(V(vddl, vss) - vddl_min, logic_width);
        enabled = step(V(en, vss) - vhalf, logic_width) * logic;
        tau = t_sleep + (t_wake / ln(2) - t_sleep) * step(enabled - V(awake), gate_width);
        I(awake) <+ 1e-9 * (V(awake) - enabled) / tau;
        I(awake) <+ ddt(1e-9 * V(awake));
        gate = step(V(awake) - 0.5, gate_width);

        // MP sinks from E to VSS, MN sources from VDD into E
        I(e, vss) <+ gate * ihi;
        I(vdd, e) <+ gate * ilo + i_zero;
        I(vdd, vss) <+ idd_asleep + (idd_awake - idd_asleep) * gate;

        // track inputs
        track = step(V(ocen, vss) - vhalf, logic_width) * logic;
        sample = step(V(smp, vss) - vhalf, logic_width) * logic;
        clear = step(V(rst, vss) - vhalf, logic_width) * logic;

        // the window is SMP once released; SMP before the release resets the proportional term
        window = track * sample * gate;
        preset = track * sample * (1 - gate);

        // Gm, limited as a differential pair, its offset the null
        drive = window * gm_int * x_sat * tanh((x - x_null) / x_sat);

        // integral term, V_int - VREF, cleared by RST and with the track off
        I(wint) <+ ddt(1e-9 * V(wint));
        I(wint) <+ -1e-9 * drive;
        I(wint) <+ 1e-9 * V(wint) * (clear + 1 - track) / tau_reset;

        // proportional term, VP - V_int: reset before the window, integrated in it, then held
        I(wp) <+ ddt(1e-9 * V(wp));
        I(wp) <+ -1e-9 * cp_ratio * drive;
        I(wp) <+ 1e-9 * V(wp) * (clear + preset + 1 - track) / tau_reset;

        // the leak acts in a transient only, so the operating point keeps the state preset
        running = min($abstime / 1e-6, 1.0);
        I(wint) <+ -1e-9 * track * running * (leak_c - leak_l * tanh(V(wint) / leak_v));

        // operating point: a leak of 1000 s sets the state where a run starts
        I(wint) <+ 1e-12 * (V(wint) - wint0);
        I(wp) <+ 1e-12 * (V(wp) - wp0);

        // the output stage's input: followed while awake, and asleep held on its gates, which
        // drift by hold_shift of IOC over tau_hold
        wanted = V(wint) + V(wp);
        I(held) <+ ddt(1e-9 * V(held));
        I(held) <+ 1e-9 * enabled * (V(held) - wanted) / tau_ioc;
        I(held) <+ 1e-9 * (1 - enabled) * (V(held) - wanted - hold_shift / g2) / tau_hold;

        // IOC out of the pin, sourced from VDD or sunk to VSS
        target = g2 * V(held);
        limit_now = ioc_snk + (ioc_src - ioc_snk) * step(target, 1e-10);
        iout = track * clip(target, limit_now);
        isrc = 0.5 * (iout + sqrt(iout * iout + 1e-22));
        I(vdd, ioc) <+ isrc;
        I(ioc, vss) <+ isrc - iout;
        I(vdd, vss) <+ track * idd_track * gate;
    end
endmodule
