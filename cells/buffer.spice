* Output buffer
.subckt buffer IN OUT PD PDB RST IBN VDD VSS

* pmos bias diode, 10 uA at gm/ID 8
Xpb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 5 uA copy into the nmos diode
Xpn nb IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos diode in strong inversion, 0.15 V above the sink's gate-source voltage
* It is long for its flicker noise, which reaches the sink below the filter corner.
Xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=8 ad=0.65 as=0.65 pd=5.08 ps=5.08

* sink gate filter, 300 kOhm and 12 pF, corner near 45 kHz
Xrf nb ng VSS sky130_fd_pr__res_high_po w=0.35 l=300

* pmos in accumulation, n-well, source and drain on VSS, about 12 pF
* An nfet with its gate on ng would serve as well: one 30 x 20 um nfet_01v8 at 0.82 V gives
* 4.4 pF at 1 MHz at tt, its cgg. The 21 fF once read for it was not reproduced with the gate
* on the node (see the design notes).
Xcf VSS ng VSS VSS sky130_fd_pr__pfet_01v8 w=25 l=20 m=3 ad=7.25 as=7.25 pd=50.58 ps=50.58

* filter bypass while RST holds, so that the sink starts with the bias
Xbyp nb RST ng VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower, 40 uA at gm/ID 16, body tied to its source in deep n-well
* Its channel's thermal noise, not its flicker, leads at OUT and falls as the device widens.
* The 4 um channel keeps the output conductance, VDD's path to OUT, low (gm/gds 226).
Xmf VDD IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=70 l=4 m=2 ad=20.3 as=20.3 pd=140.58 ps=140.58

* sink, 40 uA at gm/ID 10 over 0.15 V of degeneration
* Its current is set by the diode's excess gate voltage over the resistor, not by a ratio,
* so the bias chain's noise reaches OUT divided by 1 + gm R. A strong-inversion sink over
* the resistor gives less current noise than a weak-inversion one.
Xms OUT ng ns VSS sky130_fd_pr__nfet_01v8 w=2.25 l=2 m=8 ad=0.65 as=0.65 pd=5.08 ps=5.08
Xrs ns VSS VSS sky130_fd_pr__res_high_po w=2 l=22

* power-down clamps
Xsp_ibn IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_ng ng PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_ibn IBN VSS 20f
Cw_nb nb VSS 20f
Cw_ng ng VSS 20f
Cw_out OUT VSS 50f
.ends buffer
