* PZ stage op-amp
.subckt pzamp INP INN OUT PD PDB IBN VDD VSS

* bias input, I_B at gm/ID 7
XMPB IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 x I_B into the NMOS bias diode
XMPN VBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS bias diode, I_B at gm/ID 11
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cascode gate
* 1 x I_B sink
XMNC VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* gm/ID 3, long and narrow so that VCP sits about 0.45 V below the cascodes' own gate level
XMPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.3 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* tail, 5 x I_B
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 25 uA a side at gm/ID 17
XM1 F1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 m=2 ad=1.595 as=1.595 pd=11.58 ps=11.58
XM2 F2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 m=2 ad=1.595 as=1.595 pd=11.58 ps=11.58

* folded cascode
* 4.5 x I_B sources at gm/ID 7, 20 uA left in each folded branch
* The sources carry as much as the tail, so OUT1 can be lifted with the whole tail current when the output falls fast.
XMP1 F1 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 F2 IBN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes, 20 uA at gm/ID 15
XMC1 MIR VCP F1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2 OUT1 VCP F2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* folded branch mirror, 20 uA at gm/ID 10, long for its flicker noise
XMN1 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMN2 OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* class-AB output
* driver, 60 uA at gm/ID 14
XMD OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sink, 6 x I_B standing
XMS OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=6 ad=0.725 as=0.725 pd=5.58 ps=5.58

* sink gate coupling
* NG rests at VBN through 1.67 MOhm and follows OUT1 through 0.6 pF, so the sink's current
* grows when a falling output lifts OUT1. The 1.2 us time constant holds the push through
* a pulse and lets NG recover within the start-up time after power-down.
XCB1 NG OUT1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCB2 NG OUT1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XRB1 VBN NB1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
XRB2 NB1 NB2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
XRB3 NB2 NB3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
XRB4 NB3 NG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=56.5

* Miller capacitor, 0.6 pF for 95 MHz with the pair's gm
XCC1 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCC2 OUT1 OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* power-down clamps
XSW1 IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3 OUT1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW5 MIR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW6 NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates and wiring
Cb_out1 OUT1 VSS 35f
Cb_out OUT VSS 60f
Cw_ng NG VSS 10f
Cw_f1 F1 VSS 10f
Cw_f2 F2 VSS 10f
Cw_mir MIR VSS 10f
Cw_tail TAIL VSS 10f
.ends pzamp
