* ============================================================================
* card_slow_lowr.spice    Model card at slow_lowr, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000475902636
+ beta_exp      = 1.39524926
+ gmr0          = 8.00043264
+ gmr_tc1       = -0.00055491411
+ gmr_tc2       = 1.63804313e-06
+ idd_pd        = 1.89479469e-08
+ idd_ratio     = 7.23013774
+ knee_snk      = 0.0666303621
+ knee_src      = 0.0817256104
+ lambda_snk    = 0.00249375233
+ lambda_src    = 0.00188889042
+ line          = 0.039984
+ line_snk      = -0.00135285736
+ line_snk_tc   = -1.57213662e-05
+ line_src      = 0.00185600807
+ line_src_tc   = -1.6280442e-05
+ line_tc       = -3.52828416e-05
+ onset_snk     = 0.925566519
+ onset_src     = 0.994819406
+ power_snk     = 0.65
+ power_src     = 0.5
+ ratio_snk0    = 1.00192065
+ ratio_snk1    = 1.00192065
+ ratio_snk2    = 1.00192065
+ ratio_snk3    = 1.00192065
+ ratio_snk_tc  = 8.61839023e-06
+ ratio_src0    = 0.999853208
+ ratio_src1    = 0.999853208
+ ratio_src2    = 0.999853208
+ ratio_src3    = 0.999853208
+ ratio_src_tc  = 1.57157448e-05
+ ready_trip    = 0.5
+ ready_width   = 0.000100680878
+ rs0           = 73599.2809
+ rs_tc1        = 0.000504723293
+ rs_tc2        = 1.13103014e-06
+ slew_snk      = 0.683506143
+ slew_src      = 1000
+ start_snk     = 0.785735244
+ start_src     = 0.991184588
+ step_snk      = 0.79
+ step_src      = 0.79
+ tau_ready     = 2.70459065e-06
+ tau_snk       = 2.27419913e-07
+ tau_src       = 2.04506743e-07
+ tnom          = 27
+ vdd_min       = 1.09931194
+ vdd_min_tc    = 3.91102029e-05
+ vdd_width     = 0.180618393
+ vdd_width_tc  = 0.000489972772
+ vnom          = 1.6
+ vref_snk      = 0.9
+ vref_src      = 0.9
