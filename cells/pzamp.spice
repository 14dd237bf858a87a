* PZ stage op-amp
.subckt pzamp INP INN OUT PD PDB IBN VDD VSS

* bias input
* IBN diode, two 5 uA units at gm/ID 10 over 0.25 V of degeneration
XMPB IBN IBN SPB VDD sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPB VDD SPB VSS sky130_fd_pr__res_high_po w=0.35 l=22.5

* IBN bypass
* The fold sources copy IBN, so the diode's gate node carries 1.2 pF besides their gates.
* A series resistor here made source stepping fail on mismatch samples.
XCPG1 VDD IBN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCPG2 VDD IBN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCPG3 VDD IBN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCPG4 VDD IBN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* NMOS bias diode
* one unit of IBN, 5 uA at gm/ID 16
XMPN VBN IBN SPN VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPN1 VDD RPN VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRPN2 RPN SPN VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate
* half of VBN, 2.5 uA into a diode at the cascode density under 0.6 V of resistor
* The resistor sets the fold sources' headroom and tracks their degeneration.
XMNC VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPC VCP VCP SPC VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPC1 VDD VCL VSS sky130_fd_pr__res_high_po w=0.35 l=78.3
XRPC2 VCL SPC VSS sky130_fd_pr__res_high_po w=0.35 l=156.7
* cascode gate bypass, 1.2 pF against the diode's 26 kOhm
XCCG1 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCCG2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCCG3 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCCG4 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* input pair
* tail, 14 x VBN
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 35 uA a side at gm/ID 21, wide for thermal and flicker noise
XM1 F1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 m=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2 F2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 m=10 ad=2.03 as=2.03 pd=14.58 ps=14.58

* folded cascode
* 8 units of IBN, 40 uA, so 5 uA is left in each folded branch
* Degeneration of 0.25 V cuts the sources' noise current to about 1/R.
XMP1 F1 IBN SP1 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 F2 IBN SP2 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* degeneration, four of the diode's resistor units in parallel
XRP1A VDD SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP1B VDD SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP1C VDD SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP1D VDD SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP2A VDD SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP2B VDD SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP2C VDD SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XRP2D VDD SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
* fold clamps, off at rest
* When the pair switches hard, the starved side's fold node falls about 0.2 V and its clamp
* feeds the rest of the tail, so the other side's whole source current reaches OUT1.
XMK1 VDD VCL F1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK2 VDD VCL F2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes, 5 uA
XMC1 MIR VCP F1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMC2 OUT1 VCP F2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* folded branch mirror, small gates over 40 kOhm
* The degeneration sets the noise current near 1/R, and the small gates keep its pole near 50 MHz.
XMN1 MIR MIR SN1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 OUT1 MIR SN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 SN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36
XRN2 SN2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36

* class-AB output
* driver, 20 uA at gm/ID 11
XMD OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sink, 4 x VBN standing, low density so that a small lift of its gate gives a large current
XMS OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* Miller capacitor with nulling resistor
* 0.9 pF for about 130 MHz with the pair's gm, and about 1/gm of the driver in series
XRZ OUT1 ZC VSS sky130_fd_pr__res_high_po w=0.35 l=4
XCC1 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCC2 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCC3 ZC OUT sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* power-down clamps
XSW1 IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3 OUT1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW5 MIR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW6 NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates and wiring
Cb_out1 OUT1 VSS 35f
Cb_out OUT VSS 78f
Cb_ibn IBN VSS 70f
Cw_ng NG VSS 10f
Cw_f1 F1 VSS 10f
Cw_f2 F2 VSS 10f
Cw_mir MIR VSS 10f
Cw_tail TAIL VSS 15f
.ends pzamp
