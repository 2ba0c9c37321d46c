* ============================================================================
*  fake.lib.spice  Stand-in model library of the stamp tests
* ============================================================================
* Never simulated. Only the digest of this tree is taken.
.lib tt
.include "corners/tt.spice"
.endl tt

.lib ff
.include "corners/ff.spice"
.endl ff
