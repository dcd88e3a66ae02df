* ring @RING@, @STAGES@ stages, @SUPPLY_MV@ mV, dVtn @DVTN@ mV, dVtp @DVTP@ mV, Tox @TOX@
* ----------------------------------------------------------------------------
* ring.sp        Ring oscillator bench, period and stage delay
* ----------------------------------------------------------------------------

* process point
@PROCESS@
.options num_threads=1 autostop@OPTIONS@
.temp 25

@STAGE@

* ring, alternating start with one defect at n1
vdd vdd 0 @VDD@
@INSTANCES@
@START@

* window between the first and second falling crossings of n1
.tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
.end
