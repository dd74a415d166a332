* ============================================================================
* card_tt.spice    Model card at tt, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000473900951
+ beta_exp      = 1.31116483
+ gmr0          = 8.45471262
+ gmr_tc1       = -0.000441131856
+ gmr_tc2       = 1.5927506e-06
+ idd_pd        = 3.555389e-09
+ idd_ratio     = 5.66909202
+ knee_snk      = 0.0621465196
+ knee_src      = 0.0766317381
+ lambda_snk    = 0.00221156065
+ lambda_src    = 0.00300695391
+ line          = 0.0352248755
+ line_snk      = -0.000469392471
+ line_snk_tc   = -2.18251507e-06
+ line_src      = 0.036372885
+ line_src_tc   = -0.00011230639
+ line_tc       = -6.83058667e-05
+ onset_snk     = 0.650879261
+ onset_src     = 0.95544763
+ power_snk     = 4
+ power_src     = 0.7
+ ratio_snk0    = 1.00119601
+ ratio_snk1    = 1.00119601
+ ratio_snk2    = 1.00119601
+ ratio_snk3    = 1.00119601
+ ratio_snk_tc  = 2.94440636e-06
+ ratio_src0    = 0.996325708
+ ratio_src1    = 0.996325708
+ ratio_src2    = 0.996325708
+ ratio_src3    = 0.996325708
+ ratio_src_tc  = 5.50353356e-05
+ ready_trip    = 0.5
+ ready_width   = 3.46492314e-05
+ rs0           = 86374.2886
+ rs_tc1        = 0.000504182168
+ rs_tc2        = 1.10764192e-06
+ slew_snk      = 0.870224793
+ slew_src      = 0.119080372
+ start_snk     = 0.607813391
+ start_src     = 0.853433567
+ step_snk      = 0.36
+ step_src      = 0.79
+ tau_ready     = 2.94896068e-06
+ tau_snk       = 1.77462127e-07
+ tau_src       = 1.0581081e-07
+ tnom          = 27
+ vdd_min       = 1.31689979
+ vdd_min_tc    = -0.00079397203
+ vdd_width     = 0.117460619
+ vdd_width_tc  = 0.000376555301
+ vnom          = 1.8
+ vref_snk      = 0.9
+ vref_src      = 0.9
