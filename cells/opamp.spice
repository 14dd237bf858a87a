* Shaper opamp
.subckt opamp INP INN OUT PD PDB IBN VDD VSS

* pmos bias diode, 10 uA at gm/ID 8
Xpb IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fold source gate filter, 1 MOhm and 5 pF to VDD
* The fold sources copy the bias current 7.5 times, so its noise is cut here from 30 kHz.
Xrf1 IBN vf1 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrf2 vf1 vf2 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrf3 vf2 vf3 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrf4 vf3 vfp VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xcf vfp VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* nmos bias diode fed by a 5 uA copy, gm/ID 12
Xpn nb IBN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode gate, 3 uA through a diode at the cascode density and 158 kOhm
* The drop across the resistor sets the fold sources' VSD, so it tracks the cascodes over corners.
Xpc vd vd VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 ad=0.652 as=0.652 pd=5.08 ps=5.08
Xrc vd vbc VSS sky130_fd_pr__res_high_po w=0.35 l=150
Xnc vbc nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
* filter, 2 pF to VDD with the 158 kOhm for a corner near 500 kHz
Xcc_vbc vbc VDD sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* output source gate bias, 4 uA into a diode at a tenth of the source
Xng pgd nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xpg pgd pgd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate filter, 1 MOhm and 5 pF to VSS
* The tail copies the nmos diode 18 times, and y picks up the tail's common-mode noise
* through the fold mirror copy, so the diode's noise is cut here from 32 kHz.
Xrt1 nb vt1 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrt2 vt1 vt2 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrt3 vt2 vt3 VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xrt4 vt3 vnt VSS sky130_fd_pr__res_high_po w=0.35 l=237
Xct vnt VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tail, 90 uA
Xnt tail vnt VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 m=18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 45 uA each at gm/ID 23
Xn1 fa INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2 fb INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources, 75 uA each, sized for the falling slew
Xp3 fa vfp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xp4 fb vfp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fold cascodes, 30 uA each at gm/ID 12
Xp5 nm vbc fa VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=3 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xp6 x1 vbc fb VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=3 ad=2.175 as=2.175 pd=15.58 ps=15.58

* fold mirror, gm/ID 4.5 and 36 um2 each for low noise
Xn7 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn8 x1 nm VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* class-AB output, 40 uA standing
* Above the loop's bandwidth only the driver holds OUT, because the source follows y and not
* x1. At 25 uA the shaped noise of every block rose, so the stage runs at 40 uA.
* nmos driver
Xn9 OUT x1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=1 m=5 ad=1.856 as=1.856 pd=13.38 ps=13.38
* pmos source, 12.5 times its gate diode
Xp10 OUT pg VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* source gate drive
* pg rests at the diode level through 1 MOhm and follows y through 1 pF, so the source's
* current grows when the output must rise faster than 40 uA allows. y hangs from VDD and
* carries a copy of the fold mirror's current, which rises with the same error that pulls
* x1 down. Coupling pg from x1 instead left the source's VSG open to the supply ripple above
* the 80 kHz gate corner, and the loop has too little gain at 1 to 5 MHz to cancel it.
Xrg1 pgd pg1 VSS sky130_fd_pr__res_high_po w=0.35 l=475
Xrg2 pg1 pg VSS sky130_fd_pr__res_high_po w=0.35 l=475
Xcg pg y sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* fold mirror copy, half of Xn7 at its gm/ID 4.5
Xny y nm VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* y load, 37 kOhm and 4 pF to VDD
* The 150 ns corner keeps y on VDD through the ripple band while passing the shaper's edges.
Xry VDD y VSS sky130_fd_pr__res_high_po w=0.35 l=38
Xcy y VDD sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* y offset source, two fold source fingers, 10 uA
* It carries most of Xny's standing current, so the resistor drops only about 0.15 V and y
* can rise no further than that while the output sinks, as x1 did.
Xpy1 y vfp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpy2 y vfp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* miller capacitor 16 pF with nulling resistor
Xrz x1 zc VSS sky130_fd_pr__res_high_po w=1 l=12
Xcc zc OUT sky130_fd_pr__cap_mim_m3_1 w=89.3 l=89.3
Ccc_bottom OUT VSS 0.42p

* output load, 30 pF with its bottom plate on VSS
* Above the loop bandwidth the output stage's own noise reaches OUT through about 1/gm of the
* output devices. This capacitor rolls it off from a few MHz.
Xcl OUT VSS sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* power-down clamps
Xsp_ibn IBN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp_vfp vfp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp_pgd pgd PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp_pg pg PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp_vbc vbc PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_vnt vnt PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nm nm PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_x1 x1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads and bottom plates
Cw_ibn IBN VSS 30f
Cw_vfp vfp VSS 20f
Cb_vfp VDD VSS 0.26p
Cw_nb nb VSS 20f
Cw_vnt vnt VSS 20f
Cb_vbc VDD VSS 0.1p
Cw_pgd pgd VSS 10f
Cw_tail tail VSS 40f
Cw_fa fa VSS 30f
Cw_fb fb VSS 30f
Cw_nm nm VSS 15f
Cw_x1 x1 VSS 20f
Cw_pg pg VSS 15f
Cw_y y VSS 20f
Cb_pg y VSS 50f
Cb_y VDD VSS 0.1p
Cw_out OUT VSS 40f
.ends opamp
