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
+ idd_pd        = 3.95586267e-09
+ idd_ratio     = 7.22502027
+ knee_snk      = 0.058708349
+ knee_src      = 0.0707763925
+ lambda_snk    = 0.0020097487
+ lambda_src    = 0.00105997559
+ line          = 0.0336901039
+ line_snk      = -0.000390630215
+ line_snk_tc   = -1.65555219e-06
+ line_src      = 0.00208162948
+ line_src_tc   = -3.72242836e-06
+ line_tc       = -6.80224991e-05
+ onset_snk     = 0.393811653
+ onset_src     = 0.99999763
+ power_snk     = 2.05
+ power_src     = 0.7
+ ratio_snk0    = 1.00108282
+ ratio_snk1    = 1.00108282
+ ratio_snk2    = 1.00108282
+ ratio_snk3    = 1.00108282
+ ratio_snk_tc  = 2.22256076e-06
+ ratio_src0    = 1.00067102
+ ratio_src1    = 1.00067102
+ ratio_src2    = 1.00067102
+ ratio_src3    = 1.00067102
+ ratio_src_tc  = 6.9008828e-06
+ ready_trip    = 0.5
+ ready_width   = 1.77277939e-05
+ rs0           = 99417.056
+ rs_tc1        = 0.000508340748
+ rs_tc2        = 1.22176916e-06
+ slew_snk      = 0.453104846
+ slew_src      = 1000
+ start_snk     = 0.376787998
+ start_src     = 0.999991733
+ step_snk      = 0.28
+ step_src      = 0.79
+ tau_ready     = 3.50298039e-06
+ tau_snk       = 1.7976394e-07
+ tau_src       = 9.31535403e-08
+ tnom          = 27
+ vdd_min       = 1.28468783
+ vdd_min_tc    = -0.000870468938
+ vdd_width     = 0.113260631
+ vdd_width_tc  = 0.000375740139
+ vnom          = 1.98
+ vref_snk      = 0.9
+ vref_src      = 0.9
