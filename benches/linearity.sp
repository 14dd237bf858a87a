Andivo linearity bench
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

.param vdd=1.8
.param qimp_fc=0 qtri_fc=0

* supply, bias resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 0
RPD pd_drive pd 1k

* detector: 10 pF, 1 nA leakage, 2 ns impulse or 430 ns triangle out of IN
Cdet in 0 10p
Ileak in 0 1n
Iimp in 0 PWL(0 0 1u 0 1.0001u {qimp_fc*1f/2n} 1.002u {qimp_fc*1f/2n} 1.0021u 0)
Itri in 0 PWL(0 0 1u 0 1.001u {2*qtri_fc*1f/430n} 1.431u 0)

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

.control
set num_threads=1
option reltol=1e-5
save v(out) v(xdut.csa_out)

* start every pulse from a settled operating point, so no charge piles up on the CSA
foreach charge 20 40 80 120 160
  alterparam qimp_fc=$charge
  alterparam qtri_fc=0
  reset
  tran 0.5n 3.2u 0 2n
  wrdata lin_impulse_$charge.txt v(out) v(xdut.csa_out)
  alterparam qimp_fc=0
  alterparam qtri_fc=$charge
  reset
  tran 0.5n 3.2u 0 2n
  wrdata lin_triangle_$charge.txt v(out) v(xdut.csa_out)
end
.endc
.end
