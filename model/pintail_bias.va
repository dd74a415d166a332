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

    // wake states of the sinks, the sources and READY, 0 to 1
    electrical wake_snk, wake_src, ready_state;

    // PD copy lagging the pin, and the power-down hold state, 0 to 1
    electrical pd_lag, hold;

    // The parameter defaults are the tt card, model/card_tt.spice, written
    // into this file by `make cards`.

    // ------------------------------------------------------------------------
    // Fit conditions
    // ------------------------------------------------------------------------
    parameter real tnom         = 27                from [-273.15:inf);
    parameter real vnom         = 1.8               from (0:inf);

    // ------------------------------------------------------------------------
    // Master
    // ------------------------------------------------------------------------
    parameter real rs0          = 87021.0997        from (0:inf);
    parameter real rs_tc1       = 0.000505080675;
    parameter real rs_tc2       = 1.13367747e-06;
    parameter real gmr0         = 8.56349431        from (0:inf);
    parameter real gmr_tc1      = -0.000450553595;
    parameter real gmr_tc2      = 1.52624729e-06;
    parameter real beta0        = 0.000481728419    from (0:inf);
    parameter real beta_exp     = 1.31547609;

    // ------------------------------------------------------------------------
    // Supply
    // ------------------------------------------------------------------------
    parameter real line         = 0.0374057454;
    parameter real line_tc      = -5.9547116e-05;
    parameter real line_snk     = -0.000823245045;
    parameter real line_snk_tc  = -8.08352779e-06;
    parameter real line_src     = 0.00195366663;
    parameter real line_src_tc  = -9.57225618e-06;
    parameter real vdd_min      = 0.994659652       from (0:inf);
    parameter real vdd_min_tc   = 2.77303276e-05;
    parameter real vdd_width    = 0.168262292       from (0:inf);
    parameter real vdd_width_tc = 0.000452579621;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    parameter real ratio_snk0   = 1.00144859;
    parameter real ratio_snk1   = 1.00144859;
    parameter real ratio_snk2   = 1.00144859;
    parameter real ratio_snk3   = 1.00144859;
    parameter real ratio_src0   = 1.00042874;
    parameter real ratio_src1   = 1.00042874;
    parameter real ratio_src2   = 1.00042874;
    parameter real ratio_src3   = 1.00042874;
    parameter real ratio_snk_tc = 2.69531606e-06;
    parameter real ratio_src_tc = 8.10187759e-06;
    parameter real vref_snk     = 0.9;
    parameter real vref_src     = 0.9;
    parameter real lambda_snk   = 0.00221693897;
    parameter real lambda_src   = 0.00129314123;
    parameter real knee_snk     = 0.0620278309      from (0:inf);
    parameter real knee_src     = 0.075418118       from (0:inf);

    // ------------------------------------------------------------------------
    // Wake-up, each side a slewing state with a two-stage turn-on
    // ------------------------------------------------------------------------
    parameter real tau_snk      = 3.35962134e-07    from (0:inf);
    parameter real slew_snk     = 1000              from (0:inf);
    parameter real start_snk    = 0.683083781       from [0:1);
    parameter real onset_snk    = 0.775487288       from [0:1);
    parameter real step_snk     = 0.79              from [0:1);
    parameter real power_snk    = 0.5               from (0:inf);
    parameter real tau_src      = 1.98250765e-07    from (0:inf);
    parameter real slew_src     = 1000              from (0:inf);
    parameter real start_src    = 0.983433547       from [0:1);
    parameter real onset_src    = 0.988244244       from [0:1);
    parameter real step_src     = 0.79              from [0:1);
    parameter real power_src    = 0.5               from (0:inf);
    parameter real tau_off      = 20e-9             from (0:inf);

    // ------------------------------------------------------------------------
    // Power-down hold, from the PD rise to the earliest release
    // ------------------------------------------------------------------------
    // Not in the cards: the hold of the schematic at tt, 1.8 V, 27 C.
    parameter real t_hold       = 2.07e-7           from (0:inf);

    // ------------------------------------------------------------------------
    // Supply current and READY
    // ------------------------------------------------------------------------
    parameter real idd_ratio    = 7.36217505        from [0:inf);
    parameter real idd_pd       = 3.36314537e-09    from [0:inf);
    parameter real tau_ready    = 2.68806176e-06    from (0:inf);
    parameter real ready_trip   = 0.5               from (0:1);
    parameter real ready_width  = 0.000146981693    from (0:inf);
    parameter real r_ready      = 1e3               from (0:inf);

    // ------------------------------------------------------------------------
    // Fixed values
    // ------------------------------------------------------------------------
    localparam real pd_width     = 20e-3;
    localparam real gmin         = 1e-12;

    // The wake states start once the supply is four knee widths below
    // vdd_min, where the master is under 2% of its value, so that the knee
    // alone sets the settled outputs at a low supply.
    localparam real supply_lead  = 4;

    // Rounding of the turn-on corners, in shares of each stage
    localparam real onset_round  = 1e-3;

    // PD rise detection and the hold's trip, reached t_hold after a rise
    localparam real tau_edge     = 5e-9;
    localparam real tau_clear    = 1e-10;
    localparam real hold_trip    = 0.632120559;
    localparam real hold_width   = 0.01;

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
    // Supply knee, 1 - exp(-exp(x)), sharp above and slow below
    // ------------------------------------------------------------------------
    analog function real knee_share;
        input x;
        real  x;
        begin
            knee_share = 1.0 - exp(-exp(min(x, 30.0)));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Smooth max(x, 0) and its clamp to 1
    // ------------------------------------------------------------------------
    analog function real positive;
        input x;
        real  x;
        begin
            positive = 0.5 * (x + sqrt(x * x + onset_round * onset_round));
        end
    endfunction

    analog function real ramp;
        input x;
        real  x;
        begin
            ramp = positive(x) - positive(x - 1.0);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Share of the settled current at wake state w: the share step rises from
    // w = start to w = onset, and the rest as a power of w above onset
    // ------------------------------------------------------------------------
    analog function real turn_on;
        input w, start, onset, step, power;
        real  w, start, onset, step, power;
        begin
            turn_on = step * ramp((w - start) / max(onset - start, onset_round * (1.0 - onset)))
                    + (1.0 - step) * pow(positive((w - onset) / (1.0 - onset)), power);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Slewing first-order rate, (target - w) / tau below a slew of limit / tau
    // ------------------------------------------------------------------------
    // Clamp w in the slew term to -0.5 .. 1.5, which a settled state never
    // leaves, so that the rate stays linear far out and a DC solve that
    // overshoots there still finds its way back.
    analog function real rate;
        input target, w, tau, limit;
        real  target, w, tau, limit;
        begin
            rate = (target - w) / (tau * (1.0 + abs(target - min(max(w, -0.5), 1.5)) / limit));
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
    (* desc = "sink share of settled",        units = ""      *) real sink_share;
    (* desc = "source share of settled",      units = ""      *) real source_share;

    real temperature, fit_temperature, temperature_offset, supply;
    real supply_offset, supply_knee, knee_voltage, knee_width;
    real sink_drift, source_drift, sink_supply, source_supply;
    real sink_tau, source_tau, ready_tau, pd_high;

    analog begin

        // --------------------------------------------------------------------
        // Master, the beta-multiplier law, with its supply line and knee
        // --------------------------------------------------------------------
        temperature        = $temperature;
        fit_temperature    = tnom + `P_CELSIUS0;
        temperature_offset = temperature - fit_temperature;
        supply             = V(VDD, VSS);
        supply_offset      = supply - vnom;

        rs      = rs0  * (1.0 + rs_tc1  * temperature_offset
                              + rs_tc2  * temperature_offset * temperature_offset);
        gmr     = gmr0 * (1.0 + gmr_tc1 * temperature_offset
                              + gmr_tc2 * temperature_offset * temperature_offset);
        beta    = beta0 * pow(temperature / fit_temperature, -beta_exp);

        knee_voltage = vdd_min + vdd_min_tc * temperature_offset;
        knee_width   = max(vdd_width + vdd_width_tc * temperature_offset, 1e-3);
        supply_knee  = knee_share((supply - knee_voltage) / knee_width);

        imaster = gmr * gmr / (2.0 * beta * rs * rs)
                * (1.0 + (line + line_tc * temperature_offset) * supply_offset)
                * supply_knee;

        // --------------------------------------------------------------------
        // Power-down hold
        // --------------------------------------------------------------------
        // The hold empties while PD has risen and its lagging copy has not,
        // and fills toward 1 with t_hold otherwise, so that a PD pulse of any
        // width holds the macro down for t_hold from its rise.
        pd_high = logistic((V(PD, VSS) - 0.5 * supply) / pd_width);

        I(pd_lag) <+ ddt(V(pd_lag)) - (pd_high - V(pd_lag)) / tau_edge;
        I(hold)   <+ ddt(V(hold)) - (1.0 - V(hold)) / t_hold
                     + pd_high * (1.0 - V(pd_lag)) * V(hold) / tau_clear;

        // --------------------------------------------------------------------
        // Enable and wake states
        // --------------------------------------------------------------------
        en = (1.0 - pd_high)
           * logistic((V(hold) - hold_trip) / hold_width)
           * knee_share((supply - knee_voltage) / knee_width + supply_lead);

        sink_tau   = tau_off + (tau_snk   - tau_off) * en;
        source_tau = tau_off + (tau_src   - tau_off) * en;
        ready_tau  = tau_off + (tau_ready - tau_off) * en;

        I(wake_snk)    <+ ddt(V(wake_snk))    - rate(en, V(wake_snk), sink_tau, slew_snk);
        I(wake_src)    <+ ddt(V(wake_src))    - rate(en, V(wake_src), source_tau, slew_src);
        I(ready_state) <+ ddt(V(ready_state)) - (en - V(ready_state)) / ready_tau;

        sink_share   = turn_on(V(wake_snk), start_snk, onset_snk, step_snk, power_snk);
        source_share = turn_on(V(wake_src), start_src, onset_src, step_src, power_src);

        // --------------------------------------------------------------------
        // Sinks and sources
        // --------------------------------------------------------------------
        sink_drift    = 1.0 + ratio_snk_tc * temperature_offset;
        source_drift  = 1.0 + ratio_src_tc * temperature_offset;
        sink_supply   = 1.0 + (line_snk + line_snk_tc * temperature_offset) * supply_offset;
        source_supply = 1.0 + (line_src + line_src_tc * temperature_offset) * supply_offset;

        I(ISNK0, VSS) <+ sink_share * copy(imaster, ratio_snk0 * sink_drift * sink_supply,
                                           V(ISNK0, VSS), vref_snk, lambda_snk, knee_snk);
        I(ISNK1, VSS) <+ sink_share * copy(imaster, ratio_snk1 * sink_drift * sink_supply,
                                           V(ISNK1, VSS), vref_snk, lambda_snk, knee_snk);
        I(ISNK2, VSS) <+ sink_share * copy(imaster, ratio_snk2 * sink_drift * sink_supply,
                                           V(ISNK2, VSS), vref_snk, lambda_snk, knee_snk);
        I(ISNK3, VSS) <+ sink_share * copy(imaster, ratio_snk3 * sink_drift * sink_supply,
                                           V(ISNK3, VSS), vref_snk, lambda_snk, knee_snk);

        I(VDD, ISRC0) <+ source_share * copy(imaster, ratio_src0 * source_drift * source_supply,
                                             V(VDD, ISRC0), vref_src, lambda_src, knee_src);
        I(VDD, ISRC1) <+ source_share * copy(imaster, ratio_src1 * source_drift * source_supply,
                                             V(VDD, ISRC1), vref_src, lambda_src, knee_src);
        I(VDD, ISRC2) <+ source_share * copy(imaster, ratio_src2 * source_drift * source_supply,
                                             V(VDD, ISRC2), vref_src, lambda_src, knee_src);
        I(VDD, ISRC3) <+ source_share * copy(imaster, ratio_src3 * source_drift * source_supply,
                                             V(VDD, ISRC3), vref_src, lambda_src, knee_src);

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
        I(VDD, VSS) <+ 0.5 * (sink_share + source_share) * idd_ratio * imaster + idd_pd;

        // --------------------------------------------------------------------
        // READY through r_ready, rail to rail once its state passes the trip
        // --------------------------------------------------------------------
        I(READY, VSS) <+ (V(READY, VSS)
                          - supply * logistic((V(ready_state) - ready_trip) / ready_width)) / r_ready;
    end

endmodule
