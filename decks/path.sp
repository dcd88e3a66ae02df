* @MODULE@ @KIND@ deck, @CELLS@ cells, @SUPPLY_MV@ mV, dVtn @DVTN@ mV, dVtp @DVTP@ mV, Tox @TOX@
* ----------------------------------------------------------------------------
* path.sp        Logic path bench, stage delays of both launches
* ----------------------------------------------------------------------------

* process point
@PROCESS@
.options num_threads=1 autostop@OPTIONS@
.temp 25
.include @NETLIST@

* supply, launch and side inputs
vdd vdd 0 @VDD@
@SOURCES@

* cells
@INSTANCES@

* output loads
@LOADS@

* @LAUNCHES@
.tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
.end
