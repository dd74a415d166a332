// ============================================================================
// pintail_bias.va    Behavioural model of the Pintail-Bias macro
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pintail_bias(VDD, VSS, PD, READY, ISNK0, ISNK1, ISNK2, ISNK3,
                    ISRC0, ISRC1, ISRC2, ISRC3);

    inout    VDD, VSS, PD, READY, ISNK0, ISNK1, ISNK2, ISNK3,
             ISRC0, ISRC1, ISRC2, ISRC3;
    electrical VDD, VSS, PD, READY, ISNK0, ISNK1, ISNK2, ISNK3,
               ISRC0, ISRC1, ISRC2, ISRC3;

    // wake state, 0 asleep to 1 awake, referred to ground
    electrical wake;

    // ------------------------------------------------------------------------
    // Fit conditions
    // ------------------------------------------------------------------------
    parameter real tnom         = 27      from [-273.15:inf);
    parameter real vnom         = 1.8     from (0:inf);

    // ------------------------------------------------------------------------
    // Master
    // ------------------------------------------------------------------------
    parameter real rs0          = 87e3    from (0:inf);
    parameter real rs_tc1       = 0;
    parameter real rs_tc2       = 0;
    parameter real gmr0         = 1.65    from (0:inf);
    parameter real gmr_tc1      = 0;
    parameter real gmr_tc2      = 0;
    parameter real beta0        = 1.3e-5  from (0:inf);
    parameter real beta_exp     = 1.5;
    parameter real line         = 0;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    parameter real ratio_snk0   = 1;
    parameter real ratio_snk1   = 1;
    parameter real ratio_snk2   = 1;
    parameter real ratio_snk3   = 1;
    parameter real ratio_src0   = 1;
    parameter real ratio_src1   = 1;
    parameter real ratio_src2   = 1;
    parameter real ratio_src3   = 1;
    parameter real ratio_snk_tc = 0;
    parameter real ratio_src_tc = 0;
    parameter real vref_snk     = 0.9;
    parameter real vref_src     = 0.9;
    parameter real lambda_snk   = 0;
    parameter real lambda_src   = 0;
    parameter real knee_snk     = 0.08    from (0:inf);
    parameter real knee_src     = 0.08    from (0:inf);

    // ------------------------------------------------------------------------
    // Supply, power-down and READY
    // ------------------------------------------------------------------------
    parameter real idd_ratio    = 5.7     from [0:inf);
    parameter real idd_pd       = 1e-9    from [0:inf);
    parameter real tau_wake     = 0.5e-6  from (0:inf);
    parameter real tau_off      = 20e-9   from (0:inf);
    parameter real ready_level  = 0.995;
    parameter real ready_width  = 1e-3    from (0:inf);
    parameter real vdd_min      = 1.2;
    parameter real r_ready      = 1e3     from (0:inf);

    // ------------------------------------------------------------------------
    // Fixed values
    // ------------------------------------------------------------------------
    localparam real pd_width     = 20e-3;
    localparam real supply_width = 20e-3;
    localparam real gmin         = 1e-12;

    // ------------------------------------------------------------------------
    // Logistic step, written with tanh so that it saturates without overflow
    // ------------------------------------------------------------------------
    analog function real logistic;
        input x;
        real  x;
        begin
            logistic = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Output current of one mirror copy
    // ------------------------------------------------------------------------
    analog function real copy;
        input master, ratio, v, vref, lambda, knee;
        real  master, ratio, v, vref, lambda, knee;
        begin
            copy = master * ratio * (1.0 + lambda * (v - vref)) * tanh(v / knee);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Operating values, readable as @instance[name]
    // ------------------------------------------------------------------------
    (* desc = "master current",               units = "A"     *) real imaster;
    (* desc = "reference device gm times RS", units = ""      *) real gmr;
    (* desc = "reference device beta",        units = "A/V^2" *) real beta;
    (* desc = "RS",                           units = "Ohm"   *) real rs;
    (* desc = "enable, 0 asleep to 1 awake",  units = ""      *) real en;

    real temperature, fit_temperature, temperature_offset, supply;
    real sink_drift, source_drift, time_constant;

    analog begin

        // --------------------------------------------------------------------
        // Master, the beta-multiplier law
        // --------------------------------------------------------------------
        temperature        = $temperature;
        fit_temperature    = tnom + `P_CELSIUS0;
        temperature_offset = temperature - fit_temperature;
        supply             = V(VDD, VSS);

        rs      = rs0  * (1.0 + rs_tc1  * temperature_offset
                              + rs_tc2  * temperature_offset * temperature_offset);
        gmr     = gmr0 * (1.0 + gmr_tc1 * temperature_offset
                              + gmr_tc2 * temperature_offset * temperature_offset);
        beta    = beta0 * pow(temperature / fit_temperature, -beta_exp);

        imaster = gmr * gmr / (2.0 * beta * rs * rs) * (1.0 + line * (supply - vnom));

        // --------------------------------------------------------------------
        // Enable and wake state
        // --------------------------------------------------------------------
        en            = logistic((0.5 * supply - V(PD, VSS)) / pd_width)
                      * logistic((supply - vdd_min) / supply_width);
        time_constant = tau_off + (tau_wake - tau_off) * en;

        // time_constant ddt(V(wake)) = en - V(wake), divided through
        I(wake) <+ (V(wake) - en) / time_constant;
        I(wake) <+ ddt(V(wake));

        // --------------------------------------------------------------------
        // Sinks and sources
        // --------------------------------------------------------------------
        sink_drift   = 1.0 + ratio_snk_tc * temperature_offset;
        source_drift = 1.0 + ratio_src_tc * temperature_offset;

        I(ISNK0, VSS) <+ V(wake) * copy(imaster, ratio_snk0 * sink_drift, V(ISNK0, VSS),
                                        vref_snk, lambda_snk, knee_snk);
        I(ISNK1, VSS) <+ V(wake) * copy(imaster, ratio_snk1 * sink_drift, V(ISNK1, VSS),
                                        vref_snk, lambda_snk, knee_snk);
        I(ISNK2, VSS) <+ V(wake) * copy(imaster, ratio_snk2 * sink_drift, V(ISNK2, VSS),
                                        vref_snk, lambda_snk, knee_snk);
        I(ISNK3, VSS) <+ V(wake) * copy(imaster, ratio_snk3 * sink_drift, V(ISNK3, VSS),
                                        vref_snk, lambda_snk, knee_snk);

        I(VDD, ISRC0) <+ V(wake) * copy(imaster, ratio_src0 * source_drift, V(VDD, ISRC0),
                                        vref_src, lambda_src, knee_src);
        I(VDD, ISRC1) <+ V(wake) * copy(imaster, ratio_src1 * source_drift, V(VDD, ISRC1),
                                        vref_src, lambda_src, knee_src);
        I(VDD, ISRC2) <+ V(wake) * copy(imaster, ratio_src2 * source_drift, V(VDD, ISRC2),
                                        vref_src, lambda_src, knee_src);
        I(VDD, ISRC3) <+ V(wake) * copy(imaster, ratio_src3 * source_drift, V(VDD, ISRC3),
                                        vref_src, lambda_src, knee_src);

        // Tie every output to VSS, so that a floating pin has a solution and
        // the supply current in PD stays idd_pd.
        I(ISNK0, VSS) <+ gmin * V(ISNK0, VSS);
        I(ISNK1, VSS) <+ gmin * V(ISNK1, VSS);
        I(ISNK2, VSS) <+ gmin * V(ISNK2, VSS);
        I(ISNK3, VSS) <+ gmin * V(ISNK3, VSS);
        I(ISRC0, VSS) <+ gmin * V(ISRC0, VSS);
        I(ISRC1, VSS) <+ gmin * V(ISRC1, VSS);
        I(ISRC2, VSS) <+ gmin * V(ISRC2, VSS);
        I(ISRC3, VSS) <+ gmin * V(ISRC3, VSS);

        // --------------------------------------------------------------------
        // Supply current, delivered source currents excluded
        // --------------------------------------------------------------------
        I(VDD, VSS) <+ V(wake) * idd_ratio * imaster + idd_pd;

        // --------------------------------------------------------------------
        // READY through r_ready
        // --------------------------------------------------------------------
        I(READY, VSS) <+ (V(READY, VSS)
                          - supply * logistic((V(wake) - ready_level) / ready_width)) / r_ready;
    end

endmodule
