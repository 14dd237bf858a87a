Andivo linearity bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

.param qimp_fc=0 qtri_fc=0

* supply, reference resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k

* detector with a 2 ns impulse or a 430 ns triangle out of IN
Cdet in 0 10p
Ileak in 0 1n
Iimp in 0 PWL(0 0 1u 0 1.0001u {qimp_fc*1f/2n} 1.002u {qimp_fc*1f/2n} 1.0021u 0)
Itri in 0 PWL(0 0 1u 0 1.001u {2*qtri_fc*1f/430n} 1.431u 0)

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p


.control
set num_threads=1

* reach the operating point by a transient from an unpowered start
* Newton and source stepping can land on a false solution with IN below VSS, and at
* reltol 1e-5 they can fail into a 10 us transient that leaves the baseline drifting.
optran 0 0 0 100n 200u 0
option reltol=1e-5

* node voltages, then the pzamp driver and sink and the SK opamp output and first-stage currents
set nodes = ( v(out) v(xdut.csa_out) v(xdut.pz_out) v(xdut.sk_out) v(xdut.xpz.sum) v(xdut.vref) )
set pzamp = ( @m.xdut.xpz.xamp.xmd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpz.xamp.xms.msky130_fd_pr__nfet_01v8[id] )
set skamp = ( @m.xdut.xsk.xamp.xp10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xn9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsk.xamp.xp4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsk.xamp.xn8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsk.xamp.xp10.msky130_fd_pr__pfet_01v8[gm] v(xdut.xsk.xamp.x1) v(xdut.xsk.xamp.pg) )

* run every pulse from the settled operating point so that no charge piles up on the CSA
* reset drops saved device parameters and the optran and reltol settings, so all three follow every reset
foreach charge 20 40 80 120 160
  alterparam qimp_fc=$charge
  alterparam qtri_fc=0
  reset
  optran 0 0 0 100n 200u 0
  option reltol=1e-5
  save $nodes $pzamp $skamp
  tran 0.5n 3.2u 0 2n
  set name = lin_impulse_{$charge}.txt
  wrdata $name $nodes $pzamp $skamp
  alterparam qimp_fc=0
  alterparam qtri_fc=$charge
  reset
  optran 0 0 0 100n 200u 0
  option reltol=1e-5
  save $nodes $pzamp $skamp
  tran 0.5n 3.2u 0 2n
  set name = lin_triangle_{$charge}.txt
  wrdata $name $nodes $pzamp $skamp
end
.endc
.end
