* Shaper opamp
.subckt opamp INP INN OUT PD PDB IBN VDD VSS

* pmos bias diode, 10 uA at gm/ID 8
Xpb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos bias diode fed by a 10 uA copy, gm/ID 12
Xpn nb IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode gate, 10 uA through a diode at the cascode density and 25 kOhm
* The drop across the resistor sets the fold sources' VSD, so it tracks the cascodes over corners.
Xpc vd vd VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xrc vd vbc VSS sky130_fd_pr__res_high_po w=1 l=75.8
Xnc vbc nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, 90 uA
Xnt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 45 uA each at gm/ID 23
Xn1 fa INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2 fb INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources, 75 uA each, sized for the falling slew into x1
Xp3 fa IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp4 fb IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fold cascodes, 30 uA each at gm/ID 12
Xp5 nm vbc fa VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=3 ad=2.18 as=2.18 pd=15.58 ps=15.58
Xp6 x1 vbc fb VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=3 ad=2.18 as=2.18 pd=15.58 ps=15.58

* fold mirror, gm/ID 7 for low noise
Xn7 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=2 ad=1.8 as=1.8 pd=12.98 ps=12.98
Xn8 x1 nm VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=2 ad=1.8 as=1.8 pd=12.98 ps=12.98

* output stage, 100 uA class-A source for the C current at the input edge
Xn9 OUT x1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=1 m=5 ad=1.86 as=1.86 pd=13.38 ps=13.38
Xp10 OUT IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* miller capacitor 16 pF with nulling resistor
Xrz x1 zc VSS sky130_fd_pr__res_high_po w=1 l=3.1
Xcc zc OUT sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
Ccc_bottom OUT VSS 0.42p

* output load, 10 pF with its bottom plate on VSS
* Above the loop bandwidth the output stage's own noise (xn9, xp10, xrz) reaches OUT through about 1/gm9.
* This capacitor rolls it off from about 20 MHz and costs about 20 deg of phase margin.
Xcl OUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* power-down clamps
Xsp_ibn IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp_vbc vbc PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nm nm PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_x1 x1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_ibn IBN VSS 30f
Cw_nb nb VSS 20f
Cw_tail tail VSS 40f
Cw_fa fa VSS 30f
Cw_fb fb VSS 30f
Cw_nm nm VSS 15f
Cw_x1 x1 VSS 20f
Cw_out OUT VSS 40f
.ends opamp
