* ============================================================================
* card_fast_highr.spice    Model card at fast_highr, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000473516581
+ beta_exp      = 1.25311372
+ gmr0          = 8.911941
+ gmr_tc1       = -0.000361578181
+ gmr_tc2       = 1.44659664e-06
+ idd_pd        = 3.95324474e-09
+ idd_ratio     = 5.81042233
+ knee_snk      = 0.058708349
+ knee_src      = 0.0719700475
+ lambda_snk    = 0.00200974869
+ lambda_src    = 0.00233421777
+ line          = 0.0336901039
+ line_snk      = -0.000390630189
+ line_snk_tc   = -1.65555218e-06
+ line_src      = 0.0370820171
+ line_src_tc   = -0.000118058958
+ line_tc       = -6.80224991e-05
+ onset_snk     = 0.179885178
+ onset_src     = 0.995272514
+ power_snk     = 1.45
+ power_src     = 1.6
+ ratio_snk0    = 1.00108282
+ ratio_snk1    = 1.00108282
+ ratio_snk2    = 1.00108282
+ ratio_snk3    = 1.00108282
+ ratio_snk_tc  = 2.22256079e-06
+ ratio_src0    = 1.0044489
+ ratio_src1    = 1.0044489
+ ratio_src2    = 1.0044489
+ ratio_src3    = 1.0044489
+ ratio_src_tc  = 3.27404483e-05
+ ready_trip    = 0.5
+ ready_width   = 3.42927968e-05
+ rs0           = 99417.056
+ rs_tc1        = 0.000508340748
+ rs_tc2        = 1.22176916e-06
+ slew_snk      = 0.155012274
+ slew_src      = 0.212082683
+ start_snk     = 0.179885178
+ start_src     = 0.992018452
+ step_snk      = 0.59
+ step_src      = 0.28
+ tau_ready     = 3.31400056e-06
+ tau_snk       = 1.19758843e-07
+ tau_src       = 1.01459907e-07
+ tnom          = 27
+ vdd_min       = 1.28468783
+ vdd_min_tc    = -0.000870468938
+ vdd_width     = 0.113260631
+ vdd_width_tc  = 0.000375740139
+ vnom          = 1.98
+ vref_snk      = 0.9
+ vref_src      = 0.9
