* ----------------------------------------------------------------------------
* wire_1.spice    nominal wire load scale
* ----------------------------------------------------------------------------
.param wire_scale=1
