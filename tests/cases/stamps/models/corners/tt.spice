* ============================================================================
*  tt.spice  Typical corner of the stand-in library
* ============================================================================
.param corner_shift = 0
.include "../parameters/common.spice"
