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

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector at rest
Cdet in 0 {cdet}
Ileak in 0 1n

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

.control
* skip this block when the deck is read again to settle
if $?settling
  echo "deck read again from the end of the wake-up"
else
set settling
set num_threads=1

* wake up from power-down
* Use gear: under trapezoidal integration the current of every capacitor on the ideal VDD
* alternates from one step to the next, by about 12 uA at tt, and hides the supply's settling.
option method=gear
save v(vdd) v(out) v(in) v(xdut.rst) v(xdut.csa_out) i(VDD)
+ @m.xdut.xbias.xmcsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpz.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmsk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbuf.msky130_fd_pr__nfet_01v8[id]
tran 2n 100u 0 20n
wrdata wakeup.txt v(out) i(VDD) v(in) v(xdut.csa_out)
wrdata wakeup_bias.txt @m.xdut.xbias.xmcsa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmpz.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbuf.msky130_fd_pr__nfet_01v8[id]

* reset hold and IN's value when RST falls
meas tran rst_fall when v(xdut.rst)={vdd/2} fall=1
meas tran in_at_rst find v(in) when v(xdut.rst)={vdd/2} fall=1
let rst_hold_us = (rst_fall - 5e-6) * 1e6
echo "rst_hold_us = $&rst_hold_us"
echo "in_at_rst_v = $&in_at_rst"

* continue the powered channel for 200 ms from the wake-up's last state, for the final values
* A drift slower than the 100 us record, such as a slow filter's, would otherwise pass. The
* deck is read again with every node held at its last value, PD stays low, and gear
* integration takes the long steps, set again because the deck is a new circuit.
wrnodev wakeup_end.ic
echo "* wakeup continued to the settled state" > wakeup_settle.sp
echo ".include run.sp" >> wakeup_settle.sp
echo ".include wakeup_end.ic" >> wakeup_settle.sp
echo ".end" >> wakeup_settle.sp
source wakeup_settle.sp
alter @vpd[pwl] = [ 0 0 1 0 ]
option method=gear
save v(out) v(in) v(xdut.csa_out) v(xdut.vref) v(pd)
tran 10u 200m 0 100u
wrdata wakeup_settle.txt v(out) v(in) v(xdut.csa_out) v(xdut.vref) v(pd)
end
.endc
.end
