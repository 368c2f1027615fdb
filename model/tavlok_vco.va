`include "disciplines.vams"
`include "constants.vams"

module tavlok_vco(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out;
    electrical excess;

    parameter real f0 = 4e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real kv = 1.4;
    parameter real kv2 = 0;
    parameter integer ndiv = 1 from [1:inf);
    parameter real vhigh = 0.7 from (0:inf);
    // edge is a reserved word, so the 10 % to 90 % time is called rise
    parameter real rise = 17e-12 from (0:inf);
    parameter real phase0 = 0;
    parameter real tdelay = 0 from [0:inf);

    real dv, freq, fout, phase, width, half, since, until, step;

    analog begin
        // tuning law, clamped so that a wild newton step cannot overflow exp
        dv = V(vctrl) - v0;
        freq = f0 * exp(min(max(kv * dv + kv2 * dv * dv, -5), 5));
        fout = freq / ndiv;

        // excess phase over the f0 carrier, in output cycles
        // the node is held at zero in every operating point, because an integrator has no dc solution
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (f0 - freq) / ndiv;
        I(excess) <+ 1e-9 * ddt(V(excess));

        // the carrier comes from $abstime and only the excess is integrated, so the phase node
        // stays small and its reltol tolerance stays tight over long runs
        phase = phase0 + f0 / ndiv * $abstime + V(excess) - fout * tdelay;

        // output edge, 2.197 being the 10 % to 90 % span of tanh
        width = rise * `M_TWO_PI * fout / 2.197;
        V(out) <+ 0.5 * vhigh * (1 + tanh(sin(`M_TWO_PI * phase) / width) / tanh(1 / width));

        // step control
        // ngspice does not refine its steps on this output, so they are bounded from the phase. a time
        // point is also put just past each mid-level crossing, so that an adc_bridge or a clock pin
        // downstream sees no jitter from the step size. the floor of rise / 4 keeps a step that lands
        // on the edge of the window from bounding the next one to zero.
        half = 2 * phase - floor(2 * phase);
        since = half / (2 * fout);
        until = (1 - half) / (2 * fout);
        if (since < rise || until < rise)
            step = rise / 4;
        else
            step = max(until - rise, rise / 4);
        // a step that would end on the crossing or just short of it ends just past it instead,
        // because an adc_bridge does not switch on a level of exactly vhigh / 2
        if (until < step + rise / 100)
            step = until + rise / 100;
        $bound_step(step);
    end
endmodule
