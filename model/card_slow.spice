* ============================================================================
* card_slow.spice    Model card at slow, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000472525795
+ beta_exp      = 1.26365443
+ gmr0          = 8.83617501
+ gmr_tc1       = -0.000363369587
+ gmr_tc2       = 1.27429418e-06
+ idd_pd        = 3.14769857e-09
+ idd_ratio     = 7.44623399
+ knee_snk      = 0.0591528784
+ knee_src      = 0.0715566193
+ lambda_snk    = 0.00240816074
+ lambda_src    = 0.00168999414
+ line          = 0.0386143501
+ line_snk      = -0.000639520777
+ line_snk_tc   = -5.48743653e-06
+ line_src      = 0.00235954822
+ line_src_tc   = -7.31326977e-06
+ line_tc       = -7.48471231e-05
+ onset_snk     = 0.773529048
+ onset_src     = 0.966690834
+ power_snk     = 1.15
+ power_src     = 1.05
+ ratio_snk0    = 1.00167051
+ ratio_snk1    = 1.00167051
+ ratio_snk2    = 1.00167051
+ ratio_snk3    = 1.00167051
+ ratio_snk_tc  = 3.96639049e-06
+ ratio_src0    = 0.999888578
+ ratio_src1    = 0.999888578
+ ratio_src2    = 0.999888578
+ ratio_src3    = 0.999888578
+ ratio_src_tc  = 1.13070799e-05
+ ready_trip    = 0.5
+ ready_width   = 0.000105201208
+ rs0           = 98304.7928
+ rs_tc1        = 0.000504121528
+ rs_tc2        = 1.09076283e-06
+ slew_snk      = 0.084621507
+ slew_src      = 0.0374919048
+ start_snk     = 0.731072754
+ start_src     = 0.956211911
+ step_snk      = 0.2
+ step_src      = 0.38
+ tau_ready     = 3.74748808e-06
+ tau_snk       = 5.13007041e-08
+ tau_src       = 4.22086067e-08
+ tnom          = 27
+ vdd_min       = 1.02459724
+ vdd_min_tc    = -0.000198249595
+ vdd_width     = 0.160774217
+ vdd_width_tc  = 0.000405753924
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
