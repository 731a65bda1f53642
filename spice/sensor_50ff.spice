* ----------------------------------------------------------------------------
* sensor_50ff.spice -- stator size of the 50 fF bench sensor
* ----------------------------------------------------------------------------

.param sensor_stator = 50f
