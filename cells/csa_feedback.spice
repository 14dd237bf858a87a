* Charge amplifier feedback network

.subckt csa_feedback IN OUT RST PD VSS

* Feedback capacitor
* one unit, bottom plate on OUT
Xcf IN OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Feedback resistor
* 60 units of 417 kOhm in series, 25 MOhm. The body capacitance of the string
* speeds the decay, so C_d needs about 56 units rather than 60. Fitted decay of
* a 10 fC step with the PZ network attached: tau_f = 7.10 us at tt (N = 56.8),
* 9.12 us at ss_cold (N = 56.0) and 5.26 us at ff_hot (N = 56.5).
Xrf1 OUT rf1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf2 rf1 rf2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf3 rf2 rf3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf4 rf3 rf4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf5 rf4 rf5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf6 rf5 rf6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf7 rf6 rf7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf8 rf7 rf8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf9 rf8 rf9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf10 rf9 rf10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf11 rf10 rf11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf12 rf11 rf12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf13 rf12 rf13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf14 rf13 rf14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf15 rf14 rf15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf16 rf15 rf16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf17 rf16 rf17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf18 rf17 rf18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf19 rf18 rf19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf20 rf19 rf20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf21 rf20 rf21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf22 rf21 rf22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf23 rf22 rf23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf24 rf23 rf24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf25 rf24 rf25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf26 rf25 rf26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf27 rf26 rf27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf28 rf27 rf28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf29 rf28 rf29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf30 rf29 rf30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf31 rf30 rf31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf32 rf31 rf32 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf33 rf32 rf33 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf34 rf33 rf34 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf35 rf34 rf35 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf36 rf35 rf36 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf37 rf36 rf37 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf38 rf37 rf38 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf39 rf38 rf39 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf40 rf39 rf40 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf41 rf40 rf41 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf42 rf41 rf42 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf43 rf42 rf43 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf44 rf43 rf44 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf45 rf44 rf45 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf46 rf45 rf46 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf47 rf46 rf47 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf48 rf47 rf48 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf49 rf48 rf49 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf50 rf49 rf50 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf51 rf50 rf51 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf52 rf51 rf52 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf53 rf52 rf53 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf54 rf53 rf54 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf55 rf54 rf55 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf56 rf55 rf56 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf57 rf56 rf57 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf58 rf57 rf58 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf59 rf58 rf59 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Xrf60 rf59 IN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5

* Reset switch and series resistor
* 140 kOhm keeps 1/(2 pi R Cf) under 5 MHz, so the loop keeps its margin while RST is high
XMrst IN RST rrst VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrrst rrst OUT VSS sky130_fd_pr__res_high_po w=0.35 l=139.7

* Input clamp
XMclamp IN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends csa_feedback
