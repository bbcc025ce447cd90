// ---------------------------------------------------------------------------
// gm_cell.va   Behavioural model of the bias-offset transconductor
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// The output common mode is held by the real cmfb through cmc, as in the
// cell. vbn and vbp are not read, since the tail and the cascode currents
// are parameters here.

module gm_cell(inp, inn, outp, outn, cmc, vtune, vbn, vbp, vdd, vss);
    inout inp, inn, outp, outn, cmc, vtune, vbn, vbp, vdd, vss;
    electrical inp, inn, outp, outn, cmc, vtune, vbn, vbp, vdd, vss;
    electrical lag, iod;

    // Tuning mirror
    parameter real beta_mirror = 380e-6 from (0:inf);    // A/V2, mirror PMOS of one V_B source
    parameter real vt_mirror   = 0.62   from (0:inf);    // V
    parameter real v_smooth    = 5e-3   from (0:inf);    // V, cut-off rounding

    // V_B source
    parameter real r_vb        = 30e3   from (0:inf);    // ohm, V_B over current at i_ref
    parameter real n_vb        = 0.84   from (0:inf);    // power of the current in V_B
    parameter real m_vb        = 0;                      // change of that power per ln of current
    parameter real i_ref       = 10e-6  from (0:inf);    // A
    parameter real c_vb        = 90e-15 from [0:inf);    // F, load of the offset gates

    // Bias-offset quad
    parameter real k_quad      = 27e-6  from (0:inf);    // A/V2, one device
    parameter real i_tail      = 20e-6  from (0:inf);    // A
    parameter real v_range     = 0.5    from (0:inf);    // V, differential input range

    // Output
    parameter real tau_out     = 1e-9   from [0:inf);    // s, folded cascode pole
    parameter real g_out       = 4e-9   from [0:inf);    // S, each side
    parameter real c_out       = 18e-15 from [0:inf);    // F, each side
    parameter real vout_cm     = 1.45;                   // V, where g_out carries no current
    parameter real g_cmc       = 29e-6  from (0:inf);    // S, output sink per volt on cmc
    parameter real v_cmc0      = 0.92;                   // V, cmc at zero common-mode current
    parameter real c_in        = 4e-15  from [0:inf);    // F, each side

    // Internal nodes are scaled by a fixed conductance
    parameter real g_norm      = 1e-4   from (0:inf);    // S

    real overdrive, i_mirror, x_log, v_b, r_small, tau_vb;
    real spread, gm_follower, gm_offset, vid, i_od, i_cm;

    analog begin
        // V_B from the mirrored tuning current
        overdrive = V(vdd, vtune) - vt_mirror;
        if (overdrive > 0)
            i_mirror = 0.5 * beta_mirror * pow(overdrive + v_smooth * ln(1 + exp(-overdrive / v_smooth)), 2);
        else
            i_mirror = 0.5 * beta_mirror * pow(v_smooth * ln(1 + exp(overdrive / v_smooth)), 2);
        i_mirror = max(i_mirror, 1e-12);

        // ln V_B is a quadratic in ln I, which follows the triode and the
        // follower over the tuning range better than one power does.
        x_log     = ln(i_mirror / i_ref);
        v_b       = r_vb * i_ref * exp(n_vb * x_log + m_vb * x_log * x_log);
        r_small   = (n_vb + 2 * m_vb * x_log) * v_b / i_mirror;
        tau_vb    = c_vb * r_small;

        // Quad split at balance: 2 (a + V_B)^2 + 2 a^2 = i_tail / k_quad
        spread      = max(i_tail / k_quad - v_b * v_b, v_b * v_b);
        gm_follower = k_quad * (sqrt(spread) - v_b);
        gm_offset   = gm_follower + 2 * k_quad * v_b;

        // Compressed input, and the offset gates lagging it through the
        // V_B source resistance
        vid = v_range * tanh(V(inp, inn) / v_range);
        I(lag) <+ g_norm * (V(lag) - vid);
        I(lag) <+ ddt(g_norm * tau_vb * V(lag));

        // I_out = 2 K V_B V_id at low frequency
        i_od = gm_offset * V(lag) - gm_follower * vid;
        I(iod) <+ g_norm * V(iod) - i_od;
        I(iod) <+ ddt(g_norm * tau_out * V(iod));

        // Outputs
        i_cm = g_cmc * (V(cmc, vss) - v_cmc0);
        I(outp, vss) <+ -0.5 * g_norm * V(iod) + i_cm + g_out * (V(outp, vss) - vout_cm);
        I(outn, vss) <+  0.5 * g_norm * V(iod) + i_cm + g_out * (V(outn, vss) - vout_cm);
        I(outp, vss) <+ ddt(c_out * V(outp, vss));
        I(outn, vss) <+ ddt(c_out * V(outn, vss));

        // Inputs
        I(inp, vss) <+ ddt(c_in * V(inp, vss));
        I(inn, vss) <+ ddt(c_in * V(inn, vss));
    end
endmodule
