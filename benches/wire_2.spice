* ----------------------------------------------------------------------------
* wire_2.spice    doubled wire load scale
* ----------------------------------------------------------------------------
.param wire_scale=2
