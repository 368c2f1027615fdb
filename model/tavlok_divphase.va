`include "disciplines.vams"
`include "constants.vams"

module tavlok_divphase(vctrl, lnf, kv, kv2, ndiv, rst_n, out);
    input vctrl, lnf, kv, kv2, ndiv, rst_n;
    output out;
    electrical vctrl, lnf, kv, kv2, ndiv, rst_n, out;
    electrical excess;

    parameter real v0 = 0.35;
    parameter real fref = 250e6 from (0:inf);
    parameter real ref_phase = 0;
    parameter real latency = 100e-12 from [0:inf);
    parameter real vth = 0.35;
    parameter real vhigh = 0.7 from (0:inf);
    parameter real rise = 20e-12 from (0:inf);

    real dv, ln_freq, fdiv, phase, held, width, half, since, until, step, level;
    integer running;

    analog begin
        // ring tuning law, the band's ln f0 and gains arrive as node voltages
        dv = V(vctrl) - v0;
        ln_freq = min(max(V(lnf) + V(kv) * dv + V(kv2) * dv * dv, 15), 25);
        fdiv = exp(ln_freq) / max(V(ndiv), 1);

        // excess phase of the divided output over a carrier at fref, in divided cycles.
        // while the divider is in reset the excess is held so that the output phase reaches zero
        // a latency after a rising reference edge, as the divider's first edge does after release
        held = ref_phase - latency * fdiv;
        running = ($abstime > 0) && (V(rst_n) > vth);
        if (running)
            I(excess) <+ 1e-9 * (fref - fdiv);
        else
            I(excess) <+ 0.05 * (V(excess) - held);
        I(excess) <+ 1e-9 * ddt(V(excess));
        phase = fref * $abstime + V(excess);

        // output held low in reset, edge shape of tavlok_vco otherwise
        width = rise * `M_TWO_PI * fdiv / 2.197;
        level = 0.5 * vhigh * (1 + tanh(sin(`M_TWO_PI * phase) / width) / tanh(1 / width));
        V(out) <+ running ? level : 0;

        // step control as in tavlok_vco, on the divided phase
        half = 2 * phase - floor(2 * phase);
        since = half / (2 * fdiv);
        until = (1 - half) / (2 * fdiv);
        if (since < rise || until < rise)
            step = rise / 4;
        else
            step = max(until - rise, rise / 4);
        if (until < step + rise / 100)
            step = until + rise / 100;
        $bound_step(step);
    end
endmodule
