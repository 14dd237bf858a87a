Andivo wakeup bench
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

.param vdd=1.8

* supply, bias resistor, power-down held high until 5 us
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
RPD pd_drive pd 1k

* detector at rest
Cdet in 0 10p
Ileak in 0 1n

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

.control
set num_threads=1
save v(out) i(VDD) v(xdut.rst) v(in)
tran 2n 100u 0 20n
wrdata wakeup.txt v(out) i(VDD)
meas tran rst_fall_us when v(xdut.rst)={vdd/2} fall=1
let rst_delay_us = (rst_fall_us - 5e-6) * 1e6
echo "rst_delay_us = $&rst_delay_us"
meas tran in_final_v find v(in) at=99u
.endc
.end
