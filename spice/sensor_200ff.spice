* ----------------------------------------------------------------------------
* sensor_200ff.spice -- stator size of the 200 fF bench sensor
* ----------------------------------------------------------------------------

.param sensor_stator = 200f
