* ESD nfet widths around the least bin width (17.495 um), for the mend rule test
.SUBCKT esd_top A B VSS
XI1 A B VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=17.49 l=0.6 mult=1
XI2 A B VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=2 w=17.495 l=0.6 mult=1
XI3 A B esd_leaf
XR1 A B sky130_fd_pr__res_generic_m1 W=0.4 L=0.01
.ENDS esd_top
.SUBCKT esd_leaf A B
XI9 A B VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4
+ l=0.6 mult=1
.ENDS esd_leaf
.SUBCKT unused_cell A
R1 A 0 1k
.ENDS unused_cell
