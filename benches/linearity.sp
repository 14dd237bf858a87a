Andivo linearity bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply, reference resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector with a 2 ns impulse or a 430 ns triangle out of IN
* Each shape is 1 fC through a sense source, and a current-controlled source scales it to the
* charge, so that the charge is altered without a reset, which would drop the settled state.
Cdet in 0 {cdet}
Ileak in 0 1n
Iimp_unit imp_unit 0 PWL(0 0 1u 0 1.0001u {1f/2n} 1.002u {1f/2n} 1.0021u 0)
Vimp_sense 0 imp_unit 0
Fimp in 0 Vimp_sense 0
Itri_unit tri_unit 0 PWL(0 0 1u 0 1.001u {2f/430n} 1.431u 0)
Vtri_sense 0 tri_unit 0
Ftri in 0 Vtri_sense 0

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p


.control
* skip this block when the deck is read again with the settled state
if $?settled_state
  echo "deck read again with the settled state"
else
set settled_state
set num_threads=1

* reach the operating point by a transient from an unpowered start
* Newton and source stepping can land on a false solution with IN below VSS, and at
* reltol 1e-5 they can fail into a 10 us transient that leaves the baseline drifting.
optran 0 0 0 100n 200u 0
op

* read the deck again with every node held at the settled state for the operating point
* Each charge then starts from that state by a plain Newton step, and the 200 us start-up
* runs once a corner. The deck's name in the run folder is run.sp.
wrnodev linearity_state.ic
echo "* linearity from the settled state" > linearity_settled.sp
echo ".include run.sp" >> linearity_settled.sp
echo ".include linearity_state.ic" >> linearity_settled.sp
echo ".end" >> linearity_settled.sp
source linearity_settled.sp
optran 1 1 1 100n 200u 0
option reltol=1e-5

* node voltages, then the pzamp driver and sink and the SK opamp output and first-stage currents
set nodes = ( v(out) v(xdut.csa_out) v(xdut.pz_out) v(xdut.sk_out) v(xdut.xpz.sum) v(xdut.vref) )
set pzamp = ( @m.xdut.xpz.xamp.xmd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpz.xamp.xms.msky130_fd_pr__nfet_01v8[id] )
set skamp = ( @m.xdut.xsk.xamp.xp10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xn9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsk.xamp.xp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xn8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsk.xamp.xp10.msky130_fd_pr__pfet_01v8[gm] v(xdut.xsk.xamp.x1) v(xdut.xsk.xamp.pg) )
save $nodes $pzamp $skamp

* run every pulse from the settled state so that no charge piles up on the CSA
foreach charge 20 40 80 120 160
  alter @fimp[gain] = $charge
  alter @ftri[gain] = 0
  tran 0.5n 3.2u 0 2n
  wrdata lin_impulse_{$charge}.txt $nodes $pzamp $skamp
end
foreach charge 20 40 80 120 160
  alter @fimp[gain] = 0
  alter @ftri[gain] = $charge
  tran 0.5n 3.2u 0 2n
  wrdata lin_triangle_{$charge}.txt $nodes $pzamp $skamp
end
end
.endc
.end
