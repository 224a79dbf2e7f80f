// Behavioural model of the hoop-photoamp channel: input impedance, gain, poles, standing
// current and input-referred noise. Every parameter is fitted per corner from block runs.

`include "disciplines.vams"
`include "constants.vams"

module photoamp_model(vdd, vss, pd, iout);
    inout vdd, vss, pd, iout;
    electrical vdd, vss, pd, iout;
    electrical zin, core_a, core_b, mirror_a, mirror_b;

    branch (pd, vss) pd_in;
    branch (vdd, pd) pd_noise;

    // input: pd sits vsg below vdd, through rin at DC falling to rin_hf above fin
    parameter real vsg = 0.55 from (0.0:1.5);
    parameter real rin = 4.8e3 from (0.0:1e6);
    parameter real rin_hf = 3.4e3 from [0.0:1e6];
    parameter real fin = 150e3 from (0.0:1e9);

    // transfer: DC gain, then the core's and the mirror's second-order sections
    parameter real gain = 100.0 from (0.0:1000.0);
    parameter real core_f0 = 330e3 from (0.0:1e9);
    parameter real core_q = 0.4 from (0.0:10.0);
    parameter real mirror_f0 = 1.3e6 from (0.0:1e9);
    parameter real mirror_q = 0.4 from (0.0:10.0);

    // standing output current at zero light
    parameter real i0 = 5e-6 from [0.0:1e-3);

    // input-referred noise current: white density and 1/f corner
    parameter real in_white = 230e-15 from [0.0:1e-9);
    parameter real f_corner = 100.0 from [0.0:1e7);

    // The signal is carried on the internal nodes as volts, 1 V per uA, so that it stays
    // well above the simulator's voltage tolerance.
    localparam real scale = 1e6;

    real iin, u, w_in, w_core, w_mirror;

    analog begin
        w_in = 2.0 * `M_PI * fin;
        w_core = 2.0 * `M_PI * core_f0;
        w_mirror = 2.0 * `M_PI * mirror_f0;

        // input node
        iin = I(pd_in);
        V(pd_in) <+ V(vdd, vss) - vsg + rin_hf * iin + V(zin) / scale;
        I(zin) <+ V(zin) + ddt(V(zin)) / w_in - (rin - rin_hf) * iin * scale;

        // core section: u / (1 + s/(w Q) + s^2/w^2)
        u = iin * scale;
        I(core_a) <+ ddt(V(core_a)) / w_core - (u - V(core_b) - V(core_a) / core_q);
        I(core_b) <+ ddt(V(core_b)) / w_core - V(core_a);

        // mirror section
        I(mirror_a) <+ ddt(V(mirror_a)) / w_mirror - (V(core_b) - V(mirror_b) - V(mirror_a) / mirror_q);
        I(mirror_b) <+ ddt(V(mirror_b)) / w_mirror - V(mirror_a);

        // output current, sourced from vdd into iout
        I(vdd, iout) <+ i0 + gain * V(mirror_b) / scale;

        // input-referred noise, in parallel with the photodiode
        I(pd_noise) <+ white_noise(in_white * in_white, "white");
        I(pd_noise) <+ flicker_noise(in_white * in_white * f_corner, 1.0, "flicker");
    end
endmodule
