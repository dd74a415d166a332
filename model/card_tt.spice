* ============================================================================
* card_tt.spice    Model card at tt, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000481728419
+ beta_exp      = 1.31547609
+ gmr0          = 8.56349431
+ gmr_tc1       = -0.000450553595
+ gmr_tc2       = 1.52624729e-06
+ idd_pd        = 3.36314537e-09
+ idd_ratio     = 7.36217505
+ knee_snk      = 0.0620278309
+ knee_src      = 0.075418118
+ lambda_snk    = 0.00221693897
+ lambda_src    = 0.00129314123
+ line          = 0.0374057454
+ line_snk      = -0.000823245045
+ line_snk_tc   = -8.08352779e-06
+ line_src      = 0.00195366663
+ line_src_tc   = -9.57225618e-06
+ line_tc       = -5.9547116e-05
+ onset_snk     = 0.775487288
+ onset_src     = 0.988244244
+ power_snk     = 0.5
+ power_src     = 0.5
+ ratio_snk0    = 1.00144859
+ ratio_snk1    = 1.00144859
+ ratio_snk2    = 1.00144859
+ ratio_snk3    = 1.00144859
+ ratio_snk_tc  = 2.69531606e-06
+ ratio_src0    = 1.00042874
+ ratio_src1    = 1.00042874
+ ratio_src2    = 1.00042874
+ ratio_src3    = 1.00042874
+ ratio_src_tc  = 8.10187759e-06
+ ready_trip    = 0.5
+ ready_width   = 0.000146981693
+ rs0           = 87021.0997
+ rs_tc1        = 0.000505080675
+ rs_tc2        = 1.13367747e-06
+ slew_snk      = 1000
+ slew_src      = 1000
+ start_snk     = 0.683083781
+ start_src     = 0.983433547
+ step_snk      = 0.79
+ step_src      = 0.79
+ tau_ready     = 2.68806176e-06
+ tau_snk       = 3.35962134e-07
+ tau_src       = 1.98250765e-07
+ tnom          = 27
+ vdd_min       = 0.994659652
+ vdd_min_tc    = 2.77303276e-05
+ vdd_width     = 0.168262292
+ vdd_width_tc  = 0.000452579621
+ vnom          = 1.8
+ vref_snk      = 0.9
+ vref_src      = 0.9
