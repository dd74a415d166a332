* ============================================================================
* card_slow.spice    Model card at slow, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000465666252
+ beta_exp      = 1.25988491
+ gmr0          = 8.72337192
+ gmr_tc1       = -0.000355800692
+ gmr_tc2       = 1.36773145e-06
+ idd_pd        = 2.43115089e-09
+ idd_ratio     = 7.16200126
+ knee_snk      = 0.0593390882
+ knee_src      = 0.0718073449
+ lambda_snk    = 0.00239808393
+ lambda_src    = 0.00168594752
+ line          = 0.0354539185
+ line_snk      = -0.000432090647
+ line_snk_tc   = -1.86888033e-06
+ line_src      = 0.00255800869
+ line_src_tc   = -3.71594247e-06
+ line_tc       = -7.32433019e-05
+ onset_snk     = 0.985030902
+ onset_src     = 0.999999999
+ power_snk     = 0.85
+ power_src     = 0.75
+ ratio_snk0    = 1.00132104
+ ratio_snk1    = 1.00132104
+ ratio_snk2    = 1.00132104
+ ratio_snk3    = 1.00132104
+ ratio_snk_tc  = 3.359322e-06
+ ratio_src0    = 0.999540711
+ ratio_src1    = 0.999540711
+ ratio_src2    = 0.999540711
+ ratio_src3    = 0.999540711
+ ratio_src_tc  = 1.0683963e-05
+ ready_trip    = 0.5
+ ready_width   = 9.6385437e-05
+ rs0           = 97264.6314
+ rs_tc1        = 0.000503152951
+ rs_tc2        = 1.06063486e-06
+ slew_snk      = 1000
+ slew_src      = 1000
+ start_snk     = 0.96141383
+ start_src     = 0.999999995
+ step_snk      = 0.34
+ step_src      = 0.79
+ tau_ready     = 4.09209191e-06
+ tau_snk       = 2.14673707e-07
+ tau_src       = 8.04618376e-08
+ tnom          = 27
+ vdd_min       = 1.31075815
+ vdd_min_tc    = -0.000843837205
+ vdd_width     = 0.11337598
+ vdd_width_tc  = 0.000368367956
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
