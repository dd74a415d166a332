* ============================================================================
* model_card.spice    Card for the defaults test
* ============================================================================

.model pintail_bias_fitted pintail_bias
+ knee_snk      = 0.0621470012
+ rs0           = 86374.2886
+ rs_tc1        = -0.000504182168
