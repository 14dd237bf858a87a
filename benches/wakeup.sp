Andivo wakeup bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply, reference resistor, power-down held until 5 us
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
save v(vdd) v(out) v(in) v(xdut.rst) v(xdut.csa_out) i(VDD)
+ @m.xdut.xbias.xmcsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpz.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmsk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbuf.msky130_fd_pr__nfet_01v8[id]
tran 2n 100u 0 20n
wrdata wakeup.txt v(out) i(VDD) v(in) v(xdut.csa_out)
wrdata wakeup_bias.txt @m.xdut.xbias.xmcsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpz.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbuf.msky130_fd_pr__nfet_01v8[id]

* reset hold and IN's distance from its final value when RST falls
meas tran rst_fall when v(xdut.rst)={vdd/2} fall=1
meas tran in_at_rst find v(in) when v(xdut.rst)={vdd/2} fall=1
meas tran in_final find v(in) at=99.9u
let rst_hold_us = (rst_fall - 5e-6) * 1e6
let in_error_at_rst_mv = (in_at_rst - in_final) * 1e3
echo "rst_hold_us = $&rst_hold_us"
echo "in_error_at_rst_mv = $&in_error_at_rst_mv"
.endc
.end
