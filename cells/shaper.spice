* Sallen-Key shaper

.subckt sknet IN N2 OUT VSS

* input resistors, 9.07 kOhm each
* Each is one 13.6 kOhm strip beside two in series, two thirds of the first cut's R, so that RC
* stays with C and C/2 half as large again and the network's kT/(C/2) falls by a third.
Xr1a IN n1 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr1b IN r1 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr1c r1 n1 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr2a n1 N2 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr2b n1 r2 VSS sky130_fd_pr__res_high_po w=1 l=40.8
Xr2c r2 N2 VSS sky130_fd_pr__res_high_po w=1 l=40.8

* feedback capacitor C, 15 pF in two plates, bottom plates on the driven output
Xc1a n1 OUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
Xc1b n1 OUT sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
Cc1_bottom OUT VSS 0.39p

* ground capacitor C/2, 7.5 pF in two plates, bottom plates on VSS
Xc2a N2 VSS sky130_fd_pr__cap_mim_m3_1 w=49.8 l=49.8
Xc2b N2 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* wire loads
Cw_n1 n1 VSS 30f
Cw_n2 N2 VSS 30f
.ends sknet

.subckt shaper IN OUT PD PDB IBN VDD VSS
Xnet IN n2 OUT VSS sknet

* opamp as follower
Xamp n2 OUT OUT PD PDB IBN VDD VSS opamp
.ends shaper
