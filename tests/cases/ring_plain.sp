* ring base, 9 stages, 1200 mV, dVtn 0 mV, dVtp 0 mV, Tox 1.00
* ----------------------------------------------------------------------------
* ring.sp        Ring oscillator bench, period and stage delay
* ----------------------------------------------------------------------------

* process point
.lib cornerMOSlv.lib mos_tt
.param sg13g2_lv_nmos_vfbo      = 1.000000
.param sg13g2_lv_nmos_toxo      = 1.000000
.param sg13g2_lv_nmos_toxovo    = 1.000000
.param sg13g2_lv_pmos_vfbo      = 1.000000
.param sg13g2_lv_pmos_toxo      = 1.000000
.param sg13g2_lv_pmos_toxovo    = 1.000000
.options num_threads=1 autostop reltol=1e-4
.temp 25

* ----------------------------------------------------------------------------
* stage.sp        Ring stage: driver inverter with k-times load
* ----------------------------------------------------------------------------
.subckt stage_base in out vdd vss
xdn  out  in  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  m=1
xdp  out  in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  m=1
xln  load out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlp  load out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4
.ends stage_base


* ring, alternating start with one defect at n1
vdd vdd 0 1.200
x1 n1 n2 vdd 0 stage_base
x2 n2 n3 vdd 0 stage_base
x3 n3 n4 vdd 0 stage_base
x4 n4 n5 vdd 0 stage_base
x5 n5 n6 vdd 0 stage_base
x6 n6 n7 vdd 0 stage_base
x7 n7 n8 vdd 0 stage_base
x8 n8 n9 vdd 0 stage_base
x9 n9 n1 vdd 0 stage_base
.ic v(n1)=0 v(n2)=1.2 v(n3)=0 v(n4)=1.2 v(n5)=0 v(n6)=1.2 v(n7)=0 v(n8)=1.2
.ic v(n9)=0

* window between the first and second falling crossings of n1
.tran 2.2300e-12 1.4400e-08 0 2.2300e-12
.meas tran window1 when v(n1)=0.6000 fall=1
.meas tran window2 when v(n1)=0.6000 fall=2
.meas tran period param='window2-window1'
.meas tran tphl trig v(n1) val=0.6000 rise=2 targ v(n2) val=0.6000 fall=2
.meas tran tplh trig v(n1) val=0.6000 fall=1 targ v(n2) val=0.6000 rise=1
.end
