* ----------------------------------------------------------------------------
* imposed_zero.spice  stand-in slice with no imposed offset
* ----------------------------------------------------------------------------

.param imposed_offset=0
.include comparator.spice
