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
+ idd_pd        = 3.58607222e-09
+ idd_ratio     = 7.07838633
+ knee_snk      = 0.0621465196
+ knee_src      = 0.0755779324
+ lambda_snk    = 0.00221156064
+ lambda_src    = 0.00129194563
+ line          = 0.0352248755
+ line_snk      = -0.000469392474
+ line_snk_tc   = -2.18251502e-06
+ line_src      = 0.00230303226
+ line_src_tc   = -3.68948807e-06
+ line_tc       = -6.83058667e-05
+ onset_snk     = 0.813988686
+ onset_src     = 0.9999782
+ power_snk     = 1.6
+ power_src     = 0.6
+ ratio_snk0    = 1.00119601
+ ratio_snk1    = 1.00119601
+ ratio_snk2    = 1.00119601
+ ratio_snk3    = 1.00119601
+ ratio_snk_tc  = 2.94440624e-06
+ ratio_src0    = 1.00017594
+ ratio_src1    = 1.00017594
+ ratio_src2    = 1.00017594
+ ratio_src3    = 1.00017594
+ ratio_src_tc  = 8.33690852e-06
+ ready_trip    = 0.5
+ ready_width   = 8.23568062e-05
+ rs0           = 86374.2886
+ rs_tc1        = 0.000504182168
+ rs_tc2        = 1.10764192e-06
+ slew_snk      = 0.451277529
+ slew_src      = 1000
+ start_snk     = 0.669907943
+ start_src     = 0.999939151
+ step_snk      = 0.19
+ step_src      = 0.79
+ tau_ready     = 3.13811148e-06
+ tau_snk       = 1.6246079e-07
+ tau_src       = 1.11359363e-07
+ tnom          = 27
+ vdd_min       = 1.31689979
+ vdd_min_tc    = -0.00079397203
+ vdd_width     = 0.117460619
+ vdd_width_tc  = 0.000376555301
+ vnom          = 1.8
+ vref_snk      = 0.9
+ vref_src      = 0.9
