* gate capacitance @TYPE@, dVtn @DVTN@ mV, dVtp @DVTP@ mV, Tox @TOX@
* ----------------------------------------------------------------------------
* cgate.sp       Strong-inversion gate capacitance of one lv device
* ----------------------------------------------------------------------------

* process point
@PROCESS@
.options num_threads=1
.temp 25

* device and bias
.param polarity  = @POLARITY@
.param width     = 10u
.param length    = 10u
.param vgate     = 1.1
.param frequency = 1e6

vgate  g  0  dc {polarity*vgate} ac 1
xdut   0 g 0 0  sg13_lv_@TYPE@  w={width} l={length} ng=1 m=1

* At a 1 V drive the current through vgate has the imaginary part
* -2 pi f C, so the imaginary part of this node is C in farads.  The gate
* leakage stays in the real part.
hsense  cap  0  vgate {-1/(2*3.141592653589793*frequency)}

* small-signal sweep
* The node is saved by name, because ngspice cannot put vi() on the save
* list itself and would then save nothing.
.save v(cap)
.ac dec 10 {frequency/10} {frequency*10}
.meas ac cgate find vi(cap) at={frequency}

.end
