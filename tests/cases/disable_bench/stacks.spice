* Made-up subcircuits for the output stack walk of the disable bench.

* three nMOS and two pMOS from Z to the rails; XN2 is written source first, XN4 and XP3 take Z on the gate
.subckt nokit_stack3 Z A TE_B VDD VSS
XN4 net1 Z VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XN1 Z net1 net2 VSS sg13_lv_nmos w=2.00u l=500.00n ng=2 m=1
XN3 net3 TE VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 net3 net1 net2 VSS sg13_lv_nmos w=1.00u l=130.00n ng=1 m=1
XP3 net1 Z VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XP2 net4 TE_B VDD VDD sg13_lv_pmos w=1.50u l=150.00n ng=1 m=1
XP1 Z net1 net4 VDD sg13_lv_pmos w=3.00u l=150.00n ng=2 m=1
.ends

* two nMOS in parallel from Z
.subckt nokit_fork Z A TE_B VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 Z TE_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* the nMOS stack forks below its output transistor
.subckt nokit_fork_inner Z A TE_B VDD VSS
XN1 Z A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 net1 TE VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 net1 TE_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* the nMOS stack ends at net2, which no transistor joins to VSS
.subckt nokit_open Z A TE_B VDD VSS
XN1 Z A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 net1 TE net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 net3 TE_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* no pMOS at all
.subckt nokit_no_pmos Z A TE_B VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* the output nMOS has a width that is no SPICE number
.subckt nokit_garbled_width Z A TE_B VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=1.48x l=130.00n ng=1 m=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* the output nMOS has no width
.subckt nokit_no_width Z A TE_B VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos l=130.00n ng=1 m=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
