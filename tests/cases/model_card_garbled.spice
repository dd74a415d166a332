* ============================================================================
* model_card_garbled.spice    Card with a value that is not a number
* ============================================================================

.model pintail_bias_fitted pintail_bias
+ rs0           = 86374.2886
+ rs_tc1        = 5.04e-4x
