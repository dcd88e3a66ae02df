* ----------------------------------------------------------------------------
* stage.sp        Ring stage: driver inverter with k-times load
* ----------------------------------------------------------------------------
.subckt @NAME@ in out vdd vss
xdn  out  in  vss vss sg13_lv_nmos w=@WN@u  l=@L@u ng=@NGN@  m=1
xdp  out  in  vdd vdd sg13_lv_pmos w=@WP@u  l=@L@u ng=@NGP@  m=1
xln  load out vss vss sg13_lv_nmos w=@WLN@u l=@L@u ng=@NGLN@ m=@K@
xlp  load out vdd vdd sg13_lv_pmos w=@WLP@u l=@L@u ng=@NGLP@ m=@K@
.ends @NAME@
