* two path deck, 3 cells, 1200 mV, dVtn 0 mV, dVtp 0 mV, Tox 1.00
* ----------------------------------------------------------------------------
* path.sp        Logic path bench, stage delays of both launches
* ----------------------------------------------------------------------------

* process point
.lib cornerMOSlv.lib mos_tt
.param sg13g2_lv_nmos_vfbo      = 1.000000
.param sg13g2_lv_nmos_toxo      = 1.000000
.param sg13g2_lv_nmos_toxovo    = 1.000000
.param sg13g2_lv_pmos_vfbo      = 1.000000
.param sg13g2_lv_pmos_toxo      = 1.000000
.param sg13g2_lv_pmos_toxovo    = 1.000000
.options num_threads=1 autostop
.temp 25
.include sg13g2_stdcell.spice

* supply, launch and side inputs
vdd vdd 0 1.200
vin_a_0 a_0 0 pwl(0 0 5.0000e-11 0 1.3333e-10 1.200 1.0500e-09 1.200 1.1333e-09 0)
vin_a_1 a_1 0 1.200

* cells
xu1 n1 a_0 a_1 vdd 0 sg13g2_nand2_1
xu2 s_0 n1 vdd 0 sg13g2_inv_1
xu3 s_1 n1 vdd 0 sg13g2_inv_1

* output loads
cs_1 s_1 0 5f
cs_0 s_0 0 5f

* rising launch, then falling launch
.tran 5.0000e-12 2.1500e-09 0 5.0000e-12
.meas tran rise_t0 when v(a_0)=0.6000 rise=1 td=5.0000e-11
.meas tran rise_v0 find v(a_0) at=1.0500e-09
.meas tran rise_t1 when v(n1)=0.6000 fall=1 td=5.0000e-11
.meas tran rise_v1 find v(n1) at=1.0500e-09
.meas tran rise_t2 when v(s_0)=0.6000 rise=1 td=5.0000e-11
.meas tran rise_v2 find v(s_0) at=1.0500e-09
.meas tran fall_t0 when v(a_0)=0.6000 fall=1 td=1.0500e-09
.meas tran fall_v0 find v(a_0) at=2.0500e-09
.meas tran fall_t1 when v(n1)=0.6000 rise=1 td=1.0500e-09
.meas tran fall_v1 find v(n1) at=2.0500e-09
.meas tran fall_t2 when v(s_0)=0.6000 fall=1 td=1.0500e-09
.meas tran fall_v2 find v(s_0) at=2.0500e-09
.end
