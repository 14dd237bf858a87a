* andivo
.subckt andivo IN OUT PD IBIAS VDD VSS

* bias, power-down and reset timer
Xbias IBIAS PD PDB RST VREF ib_csa ib_pz ib_sk ib_buf VDD VSS bias

* signal path
Xcsa IN csa_out RST PD PDB ib_csa VDD VSS csa
Xpz csa_out pz_out VREF PD PDB ib_pz VDD VSS pzgain
Xsk pz_out sk_out PD PDB ib_sk VDD VSS shaper
Xbuf sk_out OUT PD PDB RST ib_buf VDD VSS buffer

* estimated wire loads between blocks
Cw_in IN VSS 50f
Cw_csa_out csa_out VSS 40f
Cw_pz_out pz_out VSS 40f
Cw_sk_out sk_out VSS 30f
Cw_out OUT VSS 30f
Cw_vref VREF VSS 30f
Cw_rst RST VSS 20f
Cw_pdb PDB VSS 40f
Cw_ib_csa ib_csa VSS 20f
Cw_ib_pz ib_pz VSS 20f
Cw_ib_sk ib_sk VSS 20f
Cw_ib_buf ib_buf VSS 20f
.ends andivo
