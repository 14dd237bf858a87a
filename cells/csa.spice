* Charge amplifier

.subckt csa IN OUT RST PD PDB IBN VDD VSS
Xamp IN OUT RST PD PDB IBN VDD VSS csa_amp
Xfeedback IN OUT RST PD VSS csa_feedback
.ends csa
