* ============================================================================
* card_fast.spice    Model card at fast, generated
* ============================================================================

* Written by the model bench, model/bench.tcl, and copied here by
* make cards. Do not edit: rerun make cards.
.model pintail_bias_fitted pintail_bias
+ beta0         = 0.000479232617
+ beta_exp      = 1.38173109
+ gmr0          = 8.0927362
+ gmr_tc1       = -0.000544467464
+ gmr_tc2       = 1.83686545e-06
+ idd_pd        = 1.02364977e-07
+ idd_ratio     = 7.04380142
+ knee_snk      = 0.066106395
+ knee_src      = 0.0808381867
+ lambda_snk    = 0.00205262036
+ lambda_src    = 0.00123250458
+ line          = 0.03553424
+ line_snk      = -0.000535659405
+ line_snk_tc   = -2.74772063e-06
+ line_src      = 0.00206552342
+ line_src_tc   = -3.78699547e-06
+ line_tc       = -6.14272759e-05
+ onset_snk     = 0.890551981
+ onset_src     = 0.99723037
+ power_snk     = 4
+ power_src     = 0.65
+ ratio_snk0    = 1.00111629
+ ratio_snk1    = 1.00111629
+ ratio_snk2    = 1.00111629
+ ratio_snk3    = 1.00111629
+ ratio_snk_tc  = 2.77973111e-06
+ ratio_src0    = 1.00056418
+ ratio_src1    = 1.00056418
+ ratio_src2    = 1.00056418
+ ratio_src3    = 1.00056418
+ ratio_src_tc  = 7.5049642e-06
+ ready_trip    = 0.5
+ ready_width   = 0.000156497811
+ rs0           = 74436.5159
+ rs_tc1        = 0.000507465331
+ rs_tc2        = 1.22079703e-06
+ slew_snk      = 38.6627674
+ slew_src      = 1000
+ start_snk     = 0.880360924
+ start_src     = 0.993706777
+ step_snk      = 0.16
+ step_src      = 0.79
+ tau_ready     = 2.47057444e-06
+ tau_snk       = 1.56505287e-07
+ tau_src       = 1.53357033e-07
+ tnom          = 27
+ vdd_min       = 1.32909516
+ vdd_min_tc    = -0.000714476115
+ vdd_width     = 0.122516372
+ vdd_width_tc  = 0.000394413101
+ vnom          = 1.98
+ vref_snk      = 0.9
+ vref_src      = 0.9
