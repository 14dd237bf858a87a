* bias
.subckt bias IBIAS PD PDB RST VREF IB_CSA IB_PZ IB_SK IB_BUF VDD VSS

* power-down complement
XMpdbp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, 9.3 uA from the pin at gm/ID 13 (0.47 uA/um at L=4)
XMsw IBIAS PDB nref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref_off nref PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror gate filter, 8 MOhm and 24 pF, bypassed until BYP falls
* The reference current follows VDD through the bench's resistor, and the buffer's sink turns
* that ripple into OUT's, so the sinks take the diode's voltage through a low-pass at 0.74 to
* 0.92 kHz (ac scratch run at tt, ss_cold and ff_hot). The filter also cuts the diode's noise.
* six units of 1.33 MOhm, the same unit as the VREF filter
Xrg1 nref ng1 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrg2 ng1 ng2 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrg3 ng2 ng3 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrg4 ng3 ng4 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrg5 ng4 ng5 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrg6 ng5 ngate VSS sky130_fd_pr__res_high_po w=0.35 l=1340
* 22 pF of gate, in inversion because its gate sits at the diode's own VGS
XMcg VSS ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* small switch for little charge on the 24 pF at release
XMgbyp ngate BYP nref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block bias sinks, 10 uA at tt (ratio 1.08 to the diode)
XMcsa IB_CSA ngate VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMpz IB_PZ ngate VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMsk IB_SK ngate VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78
XMbuf IB_BUF ngate VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=4 ad=6.26 as=6.26 pd=43.78 ps=43.78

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

* VREF divider, 15 of 19 units of 4.9 kOhm, opened by PD
* Its 15 kOhm source charges VREF's capacitor with a time constant near 1.6 us while the
* filter is bypassed. Units 1 um wide hold the ratio to about 0.5 % sigma per unit.
* wide switch for a drop under 5 mV at 19 uA, long for its off current at ff and 85 C
XMvs vtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xrt1 vtop vt1 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrt2 vt1 vt2 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrt3 vt2 vt3 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrt4 vt3 vdiv VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb1 vdiv vb1 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb2 vb1 vb2 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb3 vb2 vb3 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb4 vb3 vb4 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb5 vb4 vb5 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb6 vb5 vb6 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb7 vb6 vb7 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb8 vb7 vb8 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb9 vb8 vb9 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb10 vb9 vb10 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb11 vb10 vb11 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb12 vb11 vb12 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb13 vb12 vb13 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb14 vb13 vb14 VSS sky130_fd_pr__res_high_po w=1 l=14
Xrb15 vb14 VSS VSS sky130_fd_pr__res_high_po w=1 l=14

* VREF filter, 27 MOhm and 99 pF, bypassed until BYP falls
* The PZ stage passes VREF to the shaper at unity, so the corner sits at 55 to 65 Hz (ac
* scratch run at tt, ss_cold and ff_hot), under 100 Hz with low passives.
* twenty units of 1.33 MOhm, res_high_po for its modelled noise and temperature coefficient
Xrf1 vdiv vf1 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf2 vf1 vf2 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf3 vf2 vf3 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf4 vf3 vf4 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf5 vf4 vf5 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf6 vf5 vf6 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf7 vf6 vf7 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf8 vf7 vf8 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf9 vf8 vf9 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf10 vf9 vf10 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf11 vf10 vf11 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf12 vf11 vf12 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf13 vf12 vf13 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf14 vf13 vf14 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf15 vf14 vf15 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf16 vf15 vf16 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf17 vf16 vf17 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf18 vf17 vf18 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf19 vf18 vf19 VSS sky130_fd_pr__res_high_po w=0.35 l=1340
Xrf20 vf19 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1340
* 99 pF of gate in strong inversion, a quarter of the area of MIM
XMcf VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58
* full transmission gate, because VREF starts from VSS
XMbypp VREF BYPB vdiv VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbypn VREF BYP vdiv VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass timer, about 0.12 uA into 2.8 pF
* BYP falls on its own edge, 28 to 38 us after PD falls (wakeup scratch run at tt, ss_cold
* and ff_hot), at least 16 of the bypass charging time constants. Never release the filter
* with RST: the channel's settling after RST disturbs VREF, and the filter would hold that
* error for milliseconds.
* copy of the timer diode 10 um long, as two 5 um devices in series, because the kit's ss
* bins for a 1 um wide pfet_01v8 from 6 um long have a negative pclm
XMbc1 bcap tdiode bcs VDD sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc2 bcs tdiode VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the reset timer's capacitor
Xcb bcap VSS sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5
XMbcap_off bcap PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Schmitt trigger on the bypass ramp
XMbp1 bp bcap VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp2 by bcap bp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp3 VSS by bp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn1 bn bcap VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbn2 by bcap bn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbn3 VDD by bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass drivers
XMb1p BYPB by VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1n BYPB by VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p BYP BYPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2n BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_nref nref VSS 30f
Cw_tcap tcap VSS 10f
Cw_sy sy VSS 3f
Cw_rstb RSTB VSS 5f
Cw_vdiv vdiv VSS 20f
Cw_pdb PDB VSS 20f
Cw_ngate ngate VSS 50f
Cw_bcap bcap VSS 10f
Cw_by by VSS 3f
Cw_byp BYP VSS 10f
Cw_bypb BYPB VSS 10f
.ends bias
