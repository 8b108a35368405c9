// lagoon-gain LNA: small-signal equivalent circuit with a cubic gm term
`include "disciplines.vams"
`include "constants.vams"

module lna_va(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical lg_in, gate, source, drain;
    electrical lg_loss, ls_loss, ld_loss;
    branch (lg_in, lg_loss) lg;
    branch (source, ls_loss) ls;
    branch (drain, ld_loss) ld;

    // input coupling and pads
    parameter real c_in = 3.2e-12 from (0:inf);
    parameter real c_rfin = 0 from [0:inf);
    parameter real c_lg_in = 0 from [0:inf);

    // lumped inductors and their series loss
    parameter real l_g = 9.5e-9 from (0:inf);
    parameter real r_g = 9.55 from (0:inf);
    parameter real l_s = 0.3e-9 from (0:inf);
    parameter real r_s = 0.30 from (0:inf);
    parameter real l_d = 14e-9 from (0:inf);
    parameter real r_d = 14.1 from (0:inf);

    // gate node: gate-source capacitance (Cgs + Cex) and its loss, the bias
    // network, and the gate's own shunt, whose real part can come out slightly
    // negative through the cascode and is noiseless
    parameter real c_gs = 0.45e-12 from [0:inf);
    parameter real g_gs = 0 from [0:inf);
    parameter real c_gate = 0 from [0:inf);
    parameter real g_bias = 2.5e-5 from [0:inf);
    parameter real g_gate = 0 from (-inf:inf);
    parameter real c_gd = 0 from (-inf:inf);

    // input device with its cascode, on v = V(gate, source): the drain gives
    // gm v + c_m dv/dt + gm3 v^3 - gmb V(source); the source takes
    // gm_source v + c_m_source dv/dt + gm3 v^3. The two differ by what the
    // cascode node's capacitance keeps from the drain.
    parameter real gm = 0.033 from [0:inf);
    parameter real c_m = 0 from (-inf:inf);
    parameter real gm_source = 0.034 from [0:inf);
    parameter real c_m_source = 0 from (-inf:inf);
    parameter real gmb = 0 from (-inf:inf);
    parameter real gm3 = 0 from (-inf:inf);
    parameter real gamma = 1.0 from [0:inf);

    // source node: body effect seen from the source, a noiseless conductance
    parameter real g_source = 0 from (-inf:inf);
    parameter real c_source = 0 from [0:inf);
    parameter real g_ds = 0 from [0:inf);

    // drain node: capacitance, R_damp with the output conductance, output match
    parameter real c_d = 0.3e-12 from [0:inf);
    parameter real g_d = 1.0e-3 from [0:inf);
    parameter real c_s = 0.45e-12 from [0:inf);
    parameter real c_p = 0.07e-12 from [0:inf);

    real vgs, kt4, cubic;

    analog begin
        kt4 = 4 * `P_K * $temperature;
        vgs = V(gate, source);

        // input network
        I(rfin, lg_in) <+ c_in * ddt(V(rfin, lg_in));
        I(rfin, gnd) <+ c_rfin * ddt(V(rfin, gnd));
        I(lg_in, gnd) <+ c_lg_in * ddt(V(lg_in, gnd));
        V(lg) <+ l_g * ddt(I(lg));
        I(lg_loss, gate) <+ V(lg_loss, gate) / r_g;
        I(lg_loss, gate) <+ white_noise(kt4 / r_g, "lgloss");

        // gate node
        I(gate, source) <+ c_gs * ddt(vgs);
        // The gate's real part comes from the channel's own distributed
        // response. Its noise is already in the drain's short-circuit noise,
        // which gamma carries, so it is left noiseless here.
        I(gate, source) <+ g_gs * vgs;
        I(gate, gnd) <+ c_gate * ddt(V(gate, gnd));
        I(gate, gnd) <+ (g_bias + g_gate) * V(gate, gnd);
        I(gate, gnd) <+ white_noise(kt4 * g_bias, "rbias");
        I(gate, drain) <+ c_gd * ddt(V(gate, drain));

        // degeneration
        V(ls) <+ l_s * ddt(I(ls));
        I(ls_loss, gnd) <+ V(ls_loss, gnd) / r_s;
        I(ls_loss, gnd) <+ white_noise(kt4 / r_s, "lsloss");

        // input device with its cascode, and the drain and source shunts
        // OpenVAF keeps only one ddt() on a branch, so each branch's charges
        // are summed into one.
        cubic = gm3 * vgs * vgs * vgs;
        I(drain, gnd) <+ gm * vgs + cubic - gmb * V(source, gnd) + g_d * V(drain, gnd);
        I(drain, gnd) <+ ddt(c_m * vgs + c_d * V(drain, gnd));
        I(source, gnd) <+ g_source * V(source, gnd) - gm_source * vgs - cubic;
        I(source, gnd) <+ ddt(c_source * V(source, gnd) - c_m_source * vgs);
        I(drain, source) <+ g_ds * V(drain, source);
        I(drain, source) <+ white_noise(kt4 * gamma * gm, "channel");

        // output tank and match
        I(drain, gnd) <+ white_noise(kt4 * g_d, "drainloss");
        V(ld) <+ l_d * ddt(I(ld));
        I(ld_loss, gnd) <+ V(ld_loss, gnd) / r_d;
        I(ld_loss, gnd) <+ white_noise(kt4 / r_d, "ldloss");
        I(drain, rfout) <+ c_s * ddt(V(drain, rfout));
        I(rfout, gnd) <+ c_p * ddt(V(rfout, gnd));
    end
endmodule
