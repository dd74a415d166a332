* ============================================================================
* card_fast_highr.spice    Model card at fast_highr, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000482494156
+ beta_exp      = 1.26047662
+ gmr0          = 9.04547962
+ gmr_tc1       = -0.000376344577
+ gmr_tc2       = 1.43292697e-06
+ idd_pd        = 5.02627792e-09
+ idd_ratio     = 7.53180693
+ knee_snk      = 0.0587459904
+ knee_src      = 0.0708269775
+ lambda_snk    = 0.00200815419
+ lambda_src    = 0.00105965819
+ line          = 0.0358963411
+ line_snk      = -0.000590785307
+ line_snk_tc   = -5.09861149e-06
+ line_src      = 0.00188018474
+ line_src_tc   = -7.1577748e-06
+ line_tc       = -6.68230253e-05
+ onset_snk     = 0.30302996
+ onset_src     = 0.865089877
+ power_snk     = 0.5
+ power_src     = 0.5
+ ratio_snk0    = 1.001312
+ ratio_snk1    = 1.001312
+ ratio_snk2    = 1.001312
+ ratio_snk3    = 1.001312
+ ratio_snk_tc  = 1.60330646e-06
+ ratio_src0    = 1.00089964
+ ratio_src1    = 1.00089964
+ ratio_src2    = 1.00089964
+ ratio_src3    = 1.00089964
+ ratio_src_tc  = 6.27934885e-06
+ ready_trip    = 0.5
+ ready_width   = 0.000134154559
+ rs0           = 99838.7001
+ rs_tc1        = 0.00050918993
+ rs_tc2        = 1.24981275e-06
+ slew_snk      = 1000
+ slew_src      = 1000
+ start_snk     = 0.30302996
+ start_src     = 0.862465583
+ step_snk      = 0.79
+ step_src      = 0.79
+ tau_ready     = 2.87815097e-06
+ tau_snk       = 5.40886398e-07
+ tau_src       = 3.51958586e-07
+ tnom          = 27
+ vdd_min       = 0.90726461
+ vdd_min_tc    = 1.10300028e-05
+ vdd_width     = 0.172630521
+ vdd_width_tc  = 0.000560329994
+ vnom          = 1.98
+ vref_snk      = 0.9
+ vref_src      = 0.9
