* threshold @TYPE@, dVtn @DVTN@ mV, dVtp @DVTP@ mV, Tox @TOX@
* ----------------------------------------------------------------------------
* vth.sp         Constant-current threshold of one lv device
* ----------------------------------------------------------------------------

* process point
@PROCESS@
.options num_threads=1
.temp 25

* device and bias
.param polarity = @POLARITY@
.param width    = 1.0u
.param length   = 0.13u
.param vds      = 0.05
.param icrit    = {100n*width/length}

vsweep  vgs  0  dc 0
egate   g    0  vgs 0 {polarity}
vdrain  d    0  dc {polarity*vds}
xdut    d g 0 0  sg13_lv_@TYPE@  w={width} l={length} ng=1 m=1

* The sense node is the drain current magnitude in units of the criterion
* current, so one deck serves both types and the crossing is always at 1.
hsense  level  0  vdrain {-polarity/icrit}

* gate sweep, interpolated crossing
.dc vsweep 0 1.2 1m
.meas dc vth find v(vgs) when v(level)=1

.end
