Andivo pulse bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

.param qimp_fc=80

* supply, reference resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector with a 2 ns impulse at 1 us out of IN
Cdet in 0 {cdet}
Ileak in 0 1n
Iimp in 0 PWL(0 0 1u 0 1.0001u {qimp_fc*1f/2n} 1.002u {qimp_fc*1f/2n} 1.0021u 0)

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p


.control
set num_threads=1

* reach the operating point by a transient from an unpowered start
* Newton and source stepping can land on a false solution with IN below VSS, and at
* reltol 1e-5 they can fail into a 10 us transient that leaves the baseline drifting.
optran 0 0 0 100n 200u 0
option reltol=1e-5
save v(out) v(xdut.sk_out) v(xdut.rst) v(xdut.csa_out)

* run 3 us past the latest peak, for the tail and the second-pulse errors
* The model bench runs the triangle.
tran 0.5n 4.6u 0 2n
wrdata pulse_out.txt v(out)
wrdata pulse_sk.txt v(xdut.sk_out)
meas tran rst_v find v(xdut.rst) at=0.9u
meas tran csa_out_v find v(xdut.csa_out) at=0.9u
.endc
.end
