// Tulip-ring VCO, behavioural model with phase integrated on an internal node

`include "constants.vams"
`include "disciplines.vams"

module tulip_vco(vdd33, vdd, vss, vctrl, en, clk);
    inout vdd33, vdd, vss;
    input vctrl, en;
    output clk;
    electrical vdd33, vdd, vss, vctrl, en, clk;
    electrical vreg, lag33, phase;

    // regulator: vring follows vctrl with an offset, below a soft clamp, through one pole
    parameter real reg_center = 0.85 from (0:inf);
    parameter real reg_load = 0.0;
    parameter real reg_offset = 0.0;
    parameter real reg_slope = 0.0;
    parameter real reg_curve = 0.0;
    parameter real reg_clamp = 1.25 from (0:inf);
    parameter real reg_knee = 5e-3 from (0:inf);
    parameter real reg_tau = 5e-9 from (0:inf);

    // ring: frequency as a polynomial of vring above the level where the ring stops
    parameter real ring_center = 0.9 from (0:inf);
    parameter real ring_f0 = 1.9e9;
    parameter real ring_f1 = 7e9;
    parameter real ring_f2 = 0.0;
    parameter real ring_f3 = 0.0;
    parameter real ring_f4 = 0.0;
    parameter real ring_f5 = 0.0;
    parameter real ring_stop = 0.65 from [0:inf);

    // pushing from vdd33: static gain plus a high-pass part, one pole and one zero
    parameter real vdd33_nominal = 3.3 from (0:inf);
    parameter real push_dc = 0.0;
    parameter real push_hf = 0.0;
    parameter real push_tau = 1e-9 from (0:inf);

    // clock output
    parameter real clk_sharpness = 4.0 from (0:inf);
    parameter real clk_resistance = 100.0 from (0:inf);
    parameter real points_per_cycle = 40.0 from (4:inf);

    // smooth minimum of a level and the clamp
    analog function real clamped;
        input level, clamp, knee;
        real level, clamp, knee, z;
        begin
            z = (level - clamp) / knee;
            if (z > 0.0)
                clamped = clamp - knee * ln(1.0 + exp(-z));
            else
                clamped = level - knee * ln(1.0 + exp(z));
        end
    endfunction

    // ring frequency against its supply, zero where the ring stops
    analog function real ring_frequency;
        input vring, center, stop, f0, f1, f2, f3, f4, f5;
        real vring, center, stop, f0, f1, f2, f3, f4, f5, x;
        begin
            x = vring - center;
            if (vring > stop)
                ring_frequency = f0 + x * (f1 + x * (f2 + x * (f3 + x * (f4 + x * f5))));
            else
                ring_frequency = 0.0;
        end
    endfunction

    real vdd_level, enabled, base, target, dv, vring, fring, fpush, freq, shape;

    analog begin
        vdd_level = V(vdd, vss);
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * vdd_level) / 0.05));

        // static regulator curve, then the lift that the running ring's current gives
        dv = V(vctrl, vss) - reg_center;
        base = V(vctrl, vss) + reg_offset + reg_slope * dv + reg_curve * dv * dv;
        target = clamped(base, reg_clamp, reg_knee);
        target = clamped(base + reg_load * ring_frequency(target, ring_center, ring_stop, ring_f0, ring_f1,
                                                          ring_f2, ring_f3, ring_f4, ring_f5), reg_clamp, reg_knee);
        target = enabled * target;

        // regulator pole: reg_tau * d(vreg)/dt + vreg = target
        I(vreg) <+ V(vreg) - target;
        I(vreg) <+ ddt(reg_tau * V(vreg));
        vring = V(vreg);

        fring = ring_frequency(vring, ring_center, ring_stop, ring_f0, ring_f1, ring_f2, ring_f3, ring_f4,
                               ring_f5);

        // pushing: lag33 is vdd33 through push_tau, so V(vdd33) - V(lag33) is its high-pass part
        I(lag33) <+ V(lag33) - V(vdd33, vss);
        I(lag33) <+ ddt(push_tau * V(lag33));
        fpush = push_dc * (V(vdd33, vss) - vdd33_nominal) + (push_hf - push_dc) * (V(vdd33, vss) - V(lag33));
        freq = max(fring + fpush, 0.0);

        // phase in cycles; its currents are scaled by 1e-9 so that they sit near the others in size. In an
        // operating point ddt vanishes and the node would float, so the phase is held at zero there.
        I(phase) <+ ddt(1e-9 * V(phase));
        if (analysis("static") || $abstime <= 0.0)
            I(phase) <+ 1e-9 * V(phase);
        else
            I(phase) <+ -1e-9 * freq;
        if (freq > 0.0)
            $bound_step(1.0 / (points_per_cycle * freq));

        // clock between the vdd rail's levels, low while disabled
        shape = 0.5 * (1.0 + tanh(clk_sharpness * sin(`M_TWO_PI * V(phase))));
        I(clk, vss) <+ (V(clk, vss) - enabled * vdd_level * shape) / clk_resistance;
    end
endmodule
