* ----------------------------------------------------------------------------
* imposed_minus_5mv.spice  stand-in slice with a -5 mV offset
* ----------------------------------------------------------------------------

.param imposed_offset=-5m
.include comparator.spice
