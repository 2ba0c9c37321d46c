* ============================================================================
*  ff.spice  Fast corner of the stand-in library
* ============================================================================
.param corner_shift = -0.05
.include "../parameters/common.spice"
