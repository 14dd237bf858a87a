* bias
.subckt bias IBIAS PD PDB RST VREF IB_CSA IB_PZ IB_SK IB_BUF VDD VSS

* power-down complement
XMpdbp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, 9.3 uA from the pin at gm/ID 13 (0.47 uA/um at L=4)
XMsw IBIAS PDB nref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref_off nref PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block bias sinks, 10 uA at tt (ratio 1.08 to the diode)
XMcsa IB_CSA nref VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMpz IB_PZ nref VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMsk IB_SK nref VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMbuf IB_BUF nref VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78

* timer current, 2.5 uA sink into a PMOS diode, 1:5 down to 0.5 uA
XMtn tdiode nref VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=4 ad=1.57 as=1.57 pd=11.38 ps=11.38
XMtd tdiode tdiode VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtc tcap tdiode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtd_off tdiode PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer capacitor, 5.6 pF, discharged while PD is high
Xct tcap VSS sky130_fd_pr__cap_mim_m3_1 w=53 l=53
XMtcap_off tcap PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Schmitt trigger on the timer ramp
XMsp1 sp tcap VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp2 sy tcap sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp3 VSS sy sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn1 sn tcap VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn2 sy tcap sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn3 VDD sy sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset drivers
XMr1p RSTB sy VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1n RSTB sy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2n RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF divider, 15 of 19 units of 19 kOhm, opened by PD
* The long switch keeps its off current low at ff and 85 C.
XMvs vtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrt1 vtop vt1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrt2 vt1 vt2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrt3 vt2 vt3 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrt4 vt3 vdiv VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb1 vdiv vb1 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb2 vb1 vb2 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb3 vb2 vb3 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb4 vb3 vb4 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb5 vb4 vb5 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb6 vb5 vb6 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb7 vb6 vb7 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb8 vb7 vb8 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb9 vb8 vb9 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb10 vb9 vb10 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb11 vb10 vb11 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb12 vb11 vb12 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb13 vb12 vb13 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb14 vb13 vb14 VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
Xrb15 vb14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18.1

* VREF filter, 90 kOhm and 30 pF, bypassed while RST is high
* The bypass is a full transmission gate because VREF starts from VSS.
Xrf vdiv VREF VSS sky130_fd_pr__res_high_po w=0.35 l=90
Xcf VREF VSS sky130_fd_pr__cap_mim_m3_1 w=122 l=122
XMbypp VREF RSTB vdiv VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbypn VREF RST vdiv VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_nref nref VSS 30f
Cw_tcap tcap VSS 10f
Cw_sy sy VSS 3f
Cw_rstb RSTB VSS 5f
Cw_vdiv vdiv VSS 20f
Cw_pdb PDB VSS 20f
.ends bias
