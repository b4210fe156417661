* ----------------------------------------------------------------------------
* imposed_plus_300mv.spice  stand-in slice with a +300 mV offset
* ----------------------------------------------------------------------------

.param imposed_offset=300m
.include comparator.spice
