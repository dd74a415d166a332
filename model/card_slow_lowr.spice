* ============================================================================
* card_slow_lowr.spice    Model card at slow_lowr, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000469203149
+ beta_exp      = 1.3936583
+ gmr0          = 7.91041308
+ gmr_tc1       = -0.000542058201
+ gmr_tc2       = 1.74998869e-06
+ idd_pd        = 1.98228987e-08
+ idd_ratio     = 6.99834355
+ knee_snk      = 0.0669146498
+ knee_src      = 0.0821089457
+ lambda_snk    = 0.00247976876
+ lambda_src    = 0.00188289659
+ line          = 0.0387891783
+ line_snk      = -0.000603891617
+ line_snk_tc   = -3.2036425e-06
+ line_src      = 0.00259347402
+ line_src_tc   = -3.79676258e-06
+ line_tc       = -6.70692607e-05
+ onset_snk     = 0.857726147
+ onset_src     = 0.994348384
+ power_snk     = 0.6
+ power_src     = 0.5
+ ratio_snk0    = 1.00142249
+ ratio_snk1    = 1.00142249
+ ratio_snk2    = 1.00142249
+ ratio_snk3    = 1.00142249
+ ratio_snk_tc  = 4.44516744e-06
+ ratio_src0    = 0.99935691
+ ratio_src1    = 0.99935691
+ ratio_src2    = 0.99935691
+ ratio_src3    = 0.99935691
+ ratio_src_tc  = 1.15203786e-05
+ ready_trip    = 0.5
+ ready_width   = 5.56147491e-05
+ rs0           = 72822.0926
+ rs_tc1        = 0.000503897934
+ rs_tc2        = 1.11027665e-06
+ slew_snk      = 0.282493982
+ slew_src      = 1000
+ start_snk     = 0.635816847
+ start_src     = 0.990406105
+ step_snk      = 0.79
+ step_src      = 0.79
+ tau_ready     = 3.03570939e-06
+ tau_snk       = 2.24673652e-07
+ tau_src       = 2.4369219e-07
+ tnom          = 27
+ vdd_min       = 1.35679604
+ vdd_min_tc    = -0.000686778683
+ vdd_width     = 0.123093998
+ vdd_width_tc  = 0.000380947539
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
