* Made-up cell netlist in the form of the kit's sg13g2_stdcell.spice

.subckt and_or Y A
* inputs go on
+ B C VDD
+ VSS
MN0 Y A VSS VSS nmos w=1u l=130n
.ends

.SUBCKT two_out X Z A B VDD VSS params: size=1
MN0 X A VSS VSS nmos w=1u l=130n
.ends
