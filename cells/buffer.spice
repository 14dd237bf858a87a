* Output buffer
.subckt buffer IN OUT PD PDB IBN VDD VSS

* pmos bias diode, 10 uA at gm/ID 8
Xpb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos bias diode fed by a 5 uA copy, gm/ID 14
Xpn nb IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58

* follower, 40 uA at gm/ID 17, body tied to its source in deep n-well
Xmf VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.5 m=2 ad=2.55 as=2.55 pd=18.18 ps=18.18

* sink, 40 uA at gm/ID 14 to keep its saturation voltage near 0.15 V
Xms OUT nb VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=2 m=8 ad=1.31 as=1.31 pd=9.58 ps=9.58

* power-down clamps
Xsp_ibn IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_ibn IBN VSS 20f
Cw_nb nb VSS 20f
Cw_out OUT VSS 50f
.ends buffer
