* ============================================================================
*  common.spice  Parameters shared by both corners
* ============================================================================
.param threshold_base = 0.45
