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
+ idd_pd        = 2.42972108e-09
+ idd_ratio     = 5.63963435
+ knee_snk      = 0.0593390882
+ knee_src      = 0.0726986245
+ lambda_snk    = 0.00239808392
+ lambda_src    = 0.00353590973
+ line          = 0.0354539185
+ line_snk      = -0.000432090665
+ line_snk_tc   = -1.86888009e-06
+ line_src      = 0.0378263586
+ line_src_tc   = -0.000121384023
+ line_tc       = -7.32433019e-05
+ onset_snk     = 0.870758742
+ onset_src     = 0.994893174
+ power_snk     = 2.9
+ power_src     = 1.6
+ ratio_snk0    = 1.00132104
+ ratio_snk1    = 1.00132104
+ ratio_snk2    = 1.00132104
+ ratio_snk3    = 1.00132104
+ ratio_snk_tc  = 3.35932201e-06
+ ratio_src0    = 0.988181515
+ ratio_src1    = 0.988181515
+ ratio_src2    = 0.988181515
+ ratio_src3    = 0.988181515
+ ratio_src_tc  = 8.7986132e-05
+ ready_trip    = 0.5
+ ready_width   = 0.000101063227
+ rs0           = 97264.6314
+ rs_tc1        = 0.000503152951
+ rs_tc2        = 1.06063486e-06
+ slew_snk      = 1000
+ slew_src      = 0.105487353
+ start_snk     = 0.847850633
+ start_src     = 0.991710269
+ step_snk      = 0.28
+ step_src      = 0.28
+ tau_ready     = 3.90847283e-06
+ tau_snk       = 2.21835857e-07
+ tau_src       = 1.0011425e-07
+ tnom          = 27
+ vdd_min       = 1.31075815
+ vdd_min_tc    = -0.000843837205
+ vdd_width     = 0.11337598
+ vdd_width_tc  = 0.000368367956
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
