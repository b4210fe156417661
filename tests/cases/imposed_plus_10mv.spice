* ----------------------------------------------------------------------------
* imposed_plus_10mv.spice  stand-in slice with a +10 mV offset
* ----------------------------------------------------------------------------

.param imposed_offset=10m
.include comparator.spice
