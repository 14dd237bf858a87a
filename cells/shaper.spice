* Sallen-Key shaper

.subckt sknet IN N2 OUT VSS

* input resistors, 13.6 kOhm each, shortened from 15 kOhm for the opamp bandwidth and output load
Xr1 IN n1 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr2 n1 N2 VSS sky130_fd_pr__res_high_po w=1 l=40.8

* feedback capacitor C, bottom plate on the driven output
Xc1 n1 OUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
Cc1_bottom OUT VSS 0.26p

* ground capacitor C/2, bottom plate on VSS
Xc2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8

* wire loads
Cw_n1 n1 VSS 30f
Cw_n2 N2 VSS 30f
.ends sknet

.subckt shaper IN OUT PD PDB IBN VDD VSS
Xnet IN n2 OUT VSS sknet

* opamp as follower
Xamp n2 OUT OUT PD PDB IBN VDD VSS opamp
.ends shaper
