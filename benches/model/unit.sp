PURA model: spread of the string's unit under the kit's mismatch models
* ----------------------------------------------------------------------------
* unit.sp  Separate units of two half strips, one volt across each
* ----------------------------------------------------------------------------

$include

* ------------------------------------------------ units
* Each half strip is its own instance, so each draws its own mismatch.
$units

.control
op
$prints
.endc

.end
