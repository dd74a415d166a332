* ============================================================================
* card_fast.spice    Model card at fast, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000487654036
+ beta_exp      = 1.38721146
+ gmr0          = 8.19191629
+ gmr_tc1       = -0.000557538896
+ gmr_tc2       = 1.80235664e-06
+ idd_pd        = 1.18746338e-07
+ idd_ratio     = 7.30655504
+ knee_snk      = 0.0660642
+ knee_src      = 0.0807813857
+ lambda_snk    = 0.00205422186
+ lambda_src    = 0.00123290085
+ line          = 0.0370068723
+ line_snk      = -0.00125066553
+ line_snk_tc   = -1.44981792e-05
+ line_src      = 0.00135233807
+ line_src_tc   = -1.55134887e-05
+ line_tc       = -3.41966308e-05
+ onset_snk     = 0.800957708
+ onset_src     = 0.96010707
+ power_snk     = 0.5
+ power_src     = 0.5
+ ratio_snk0    = 1.0013254
+ ratio_snk1    = 1.0013254
+ ratio_snk2    = 1.0013254
+ ratio_snk3    = 1.0013254
+ ratio_snk_tc  = 2.36319934e-06
+ ratio_src0    = 1.00077359
+ ratio_src1    = 1.00077359
+ ratio_src2    = 1.00077359
+ ratio_src3    = 1.00077359
+ ratio_src_tc  = 7.09511946e-06
+ ready_trip    = 0.5
+ ready_width   = 0.000154951571
+ rs0           = 74750.6479
+ rs_tc1        = 0.000508237162
+ rs_tc2        = 1.24104574e-06
+ slew_snk      = 1000
+ slew_src      = 1000
+ start_snk     = 0.685348898
+ start_src     = 0.948078719
+ step_snk      = 0.79
+ step_src      = 0.79
+ tau_ready     = 2.06399408e-06
+ tau_snk       = 2.81397965e-07
+ tau_src       = 2.08303684e-07
+ tnom          = 27
+ vdd_min       = 0.986459348
+ vdd_min_tc    = 0.000277248913
+ vdd_width     = 0.183227686
+ vdd_width_tc  = 0.000524212371
+ vnom          = 1.98
+ vref_snk      = 0.9
+ vref_src      = 0.9
