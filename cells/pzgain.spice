* PZ gain stage

* pole-zero network and gain resistors
.subckt pznet IN SUM OUT VSS

* C_d, 56 units of 300 fF with the bottom plates on IN
* 56 rather than 60 units, from the fitted decay of the CSA with this load (7.01 us at tt)
XCD1 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD2 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD3 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD4 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD5 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD6 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD7 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD8 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD9 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD10 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD11 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD12 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD13 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD14 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD15 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD16 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD17 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD18 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD19 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD20 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD21 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD22 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD23 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD24 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD25 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD26 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD27 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD28 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD29 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD30 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD31 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD32 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD33 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD34 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD35 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD36 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD37 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD38 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD39 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD40 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD41 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD42 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD43 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD44 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD45 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD46 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD47 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD48 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD49 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD50 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD51 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD52 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD53 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD54 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD55 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCD56 X IN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Cb_in IN VSS 448f

* R_pz, one 416.5 kOhm unit across C_d
XRPZ IN X VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5

* R_d = 9.1 kOhm for (R_d || R_pz) C_d = 150 ns, R2 = 1.76 R_d for 2.46 mV/fC at OUT
XRD X SUM VSS sky130_fd_pr__res_high_po w=0.35 l=8.20
XR2 OUT SUM VSS sky130_fd_pr__res_high_po w=0.35 l=15.1

* wiring
Cw_x X VSS 50f
Cw_sum SUM VSS 20f
.ends pznet

.subckt pzgain IN OUT VREF PD PDB IBN VDD VSS
XNET IN SUM OUT VSS pznet
XAMP VREF SUM OUT PD PDB IBN VDD VSS pzamp
.ends pzgain
