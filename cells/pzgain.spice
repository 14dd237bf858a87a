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

* R_d, 10 units for (R_d || R_pz) C_d = 150 ns
* R_d and R2 share one unit of 2.85 x 6.75 um (0.91 kOhm at tt), so that their ratio is a count
* of units. Single 0.35 um strips gave the gain a 1 % sigma under mismatch, most of it from their
* contact heads. The width is one of the kit's fixed res_high_po widths.
XRD1 X D1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD7 D6 D7 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD8 D7 D8 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XRD10 D9 SUM VSS sky130_fd_pr__res_high_po w=2.85 l=6.75

* R2, 17 1/2 units, for equal gain margins at ss_cold and ff_hot with the buffer's gain of 0.994
* Trim the ratio at the two sections of four parallel units: three or five units in a section
* move it by about 0.5 %.
XR2_1a OUT F1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_1b OUT F1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_1c OUT F1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_1d OUT F1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_2a F1 F2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_2b F1 F2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_2c F1 F2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_2d F1 F2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_3 F2 F3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_4 F3 F4 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_5 F4 F5 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_6 F5 F6 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_7 F6 F7 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_8 F7 F8 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_9 F8 F9 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_10 F9 F10 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_11 F10 F11 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_12 F11 F12 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_13 F12 F13 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_14 F13 F14 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_15 F14 F15 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_16 F15 F16 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_17 F16 F17 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_18 F17 F18 VSS sky130_fd_pr__res_high_po w=2.85 l=6.75
XR2_19 F18 SUM VSS sky130_fd_pr__res_high_po w=2.85 l=6.75

* wiring
* SUM carries the route from the resistor array to the amplifier (about 50 um more than two strips
* needed) and the fringe of the two units that end on it, which the kit's model leaves out (its body
* capacitance is the area part alone, half at each end).
Cw_x X VSS 50f
Cw_sum SUM VSS 27f
.ends pznet

.subckt pzgain IN OUT VREF PD PDB IBN VDD VSS
XNET IN SUM OUT VSS pznet
XAMP VREF SUM OUT PD PDB IBN VDD VSS pzamp
.ends pzgain
