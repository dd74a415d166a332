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
+ idd_pd        = 1.43348665e-08
+ idd_ratio     = 5.59771041
+ knee_snk      = 0.0669146498
+ knee_src      = 0.0828037956
+ lambda_snk    = 0.00247976877
+ lambda_src    = 0.00434853799
+ line          = 0.0387891783
+ line_snk      = -0.000603891571
+ line_snk_tc   = -3.20364168e-06
+ line_src      = 0.0362776422
+ line_src_tc   = -0.000104034085
+ line_tc       = -6.70692607e-05
+ onset_snk     = 0.946352634
+ onset_src     = 0.993730628
+ power_snk     = 0.9
+ power_src     = 0.55
+ ratio_snk0    = 1.00142249
+ ratio_snk1    = 1.00142249
+ ratio_snk2    = 1.00142249
+ ratio_snk3    = 1.00142249
+ ratio_snk_tc  = 4.44517019e-06
+ ratio_src0    = 0.985977887
+ ratio_src1    = 0.985977887
+ ratio_src2    = 0.985977887
+ ratio_src3    = 0.985977887
+ ratio_src_tc  = 7.93287118e-05
+ ready_trip    = 0.5
+ ready_width   = 6.17145389e-05
+ rs0           = 72822.0926
+ rs_tc1        = 0.000503897934
+ rs_tc2        = 1.11027665e-06
+ slew_snk      = 1000
+ slew_src      = 1000
+ start_snk     = 0.841083116
+ start_src     = 0.984541835
+ step_snk      = 0.23
+ step_src      = 0.79
+ tau_ready     = 2.74116319e-06
+ tau_snk       = 2.46635872e-07
+ tau_src       = 2.4408672e-07
+ tnom          = 27
+ vdd_min       = 1.35679604
+ vdd_min_tc    = -0.000686778683
+ vdd_width     = 0.123093998
+ vdd_width_tc  = 0.000380947539
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
