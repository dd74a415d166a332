* ============================================================================
* model_card_unknown.spice    Card with a parameter the module lacks
* ============================================================================

.model pintail_bias_fitted pintail_bias
+ rs0           = 86374.2886
+ rs_tc3        = 1e-9
