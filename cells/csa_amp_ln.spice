* Charge amplifier core, low-noise input device

.subckt csa_amp IN OUT RST PD PDB IBN VDD VSS

* Bias diode
* unit: 10 uA at gm/ID 12, 0.3 V across 30 kOhm of degeneration
Xrbd VDD sbd VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
XMbd IBN IBN sbd VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58

* Bias input decoupling
* The reset bypass switches kick IBN when RST falls, and 1 pF keeps the bias sink's current steady.
Xcdec IBN VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Source gate filter
* 8 MOhm and 12 pF put the corner near 1.7 kHz, far below the shaping band. The
* filter node sits between 0.1 and 0.45 V, so an NMOS switch driven by RST bypasses the
* resistor during reset and the sources settle within the reset time.
Xrfl IBN pgf VSS sky130_fd_pr__res_high_po w=0.35 l=8024
Xcfl pgf VDD sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XMbyp IBN RST pgf VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input device
* 620 uA, low-threshold device with a seventh of the flicker voltage, so the ENC is set by
* white noise and capacitance: 125 um2 at minimum length is at the flat minimum of
* tables/input_noise.txt (218 to 225 e- alone at ff_hot), with 80 um2 no better.
XM1 d1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.58 ps=13.58 m=128

* Input cascode
* 620 uA, gm near gm1 so the gate-drain overlap counts about twice. The input
* device's low output resistance turns the cascode's gate noise into signal current,
* so the cascode is a low-threshold device with 300 um2 of gate for its flicker noise.
XM2 fold vcn d1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60

* Fold source
* 66 units, 660 uA, 0.3 V of degeneration
Xr3 VDD s3 VSS sky130_fd_pr__res_high_po w=5.73 l=6.73
XM3 fold pgf s3 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58 m=66

* Fold cascode
* 40 uA at gm/ID 15, short channel for a low fold-node capacitance
XM4 gmir vbp fold VDD sky130_fd_pr__pfet_01v8 w=14.25 l=0.15 ad=4.13 as=4.13 pd=29.08 ps=29.08 m=4

* Folded branch mirror
* 40 uA, low-threshold devices for headroom and flicker noise, 0.25 V across 6.25 kOhm
* two fingers each, drawn in the order XMm1 XMm2 XMm2 XMm1 about a common centre
Xrm1 msrc1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.89
XMm1 gmir gmir msrc1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2
Xrm2 msrc2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.89
XMm2 v1 gmir msrc2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2

* First stage load
* 4 units, 40 uA, 0.3 V of degeneration
Xr5 VDD s5 VSS sky130_fd_pr__res_high_po w=0.35 l=6.57
XM5 v1 pgf s5 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58 m=4

* Output stage
* PMOS 60 uA at gm/ID 15, NMOS sink 12 units of the nb diode
* The rising edge into C_d is driven by the PMOS, so the sink only carries the slow decay.
XM6 OUT v1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13
XM7 OUT nbf VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38 m=12

* Miller capacitor and nulling resistor
* 1.6 pF sets the loop crossover near 17 MHz with 15 pF at the input, and 3 kOhm,
* about twice 1/gm of XM6, puts the zero in the left half plane.
Xrz v1 cz VSS sky130_fd_pr__res_high_po w=1.41 l=11.8
Xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* NMOS bias
* half unit, 5 uA at gm/ID 14
Xrb1 VDD sb1 VSS sky130_fd_pr__res_high_po w=0.35 l=59.25
XMb1 nb IBN sb1 VDD sky130_fd_pr__pfet_01v8 w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08
XMb2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38

* Output sink gate filter
* The sink carries 12 times the diode's noise current, so its gate takes nb through
* a 3 kHz low-pass, bypassed during reset. XMb6 stays on nb, because on the
* filtered node the sink's gate-drain capacitance feeds OUT into the fold cascode
* gate and the open-loop gain falls by 16 dB.
Xrfn nb nbf VSS sky130_fd_pr__res_high_po w=0.35 l=8024
Xcfn nbf VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XMbyp4 nb RST nbf VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input cascode gate
* replica of XM2 at its current density above 50 kOhm, so the input drain sits near 0.25 V
Xrb3 VDD sb3 VSS sky130_fd_pr__res_high_po w=0.35 l=59.25
XMb3 vcnr IBN sb3 VDD sky130_fd_pr__pfet_01v8 w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08
XMb4 vcnr vcnr scn VSS sky130_fd_pr__nfet_01v8_lvt w=4.84 l=0.5 ad=1.40 as=1.40 pd=10.26 ps=10.26
Xrb4 scn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.21

* Input cascode gate filter
* 12 pF, because the filter resistor's noise reaches the input drain like the cascode's own
Xrfc vcnr vcn VSS sky130_fd_pr__res_high_po w=0.35 l=8024
Xcfc vcn VSS sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5
XMbyp3 vcnr RST vcn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fold cascode gate
* replica of XM4 under 110 kOhm, so the fold node sits 0.55 V below VDD
* Two strips of 54.21 um give the resistance of one of 109.42 um, since each strip has its own head.
Xrb5a VDD sb5a VSS sky130_fd_pr__res_high_po w=0.35 l=54.21
Xrb5b sb5a sb5 VSS sky130_fd_pr__res_high_po w=0.35 l=54.21
XMb5 vbpr vbpr sb5 VDD sky130_fd_pr__pfet_01v8 w=7.125 l=0.15 ad=2.07 as=2.07 pd=14.83 ps=14.83
XMb6 vbpr nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38

* Fold cascode gate filter
* The fold node capacitance turns cascode gate noise into signal current, and the
* small bias devices are dominated by flicker noise at 1 MHz. Bypassed during reset.
Xrfb vbpr vbp VSS sky130_fd_pr__res_high_po w=0.35 l=8024
Xcfb vbp VDD sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
XMbyp2 vbpr RST vbp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pulls
XMpd1 IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 pgf PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 v1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd4 vbp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd8 vbpr PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd5 gmir PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd6 nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd10 nbf PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd7 vcn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd9 vcnr PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends csa_amp
