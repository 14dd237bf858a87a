Andivo supply bench
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply, reference resistor, power-down asserted at 10 us and held for 110 us
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PWL(0 0 10u 0 10.001u {vdd})
RPD pd_drive pd 1k

* detector at rest
Cdet in 0 10p
Ileak in 0 1n

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p


.control
set num_threads=1
save v(vdd) i(VDD) v(xdut.pz_out) v(xdut.csa_out) v(xdut.xpz.xnet.x) v(xdut.rst)
tran 10n 120u 0 50n

* active power from the idle channel, power-down current after 100 us held
meas tran idd_active avg i(VDD) from=8u to=10u
meas tran idd_pd avg i(VDD) from=110u to=120u
meas tran vdd_v find v(vdd) at=9u
let active_mw = -idd_active * vdd_v * 1e3
let pd_ua = -idd_pd * 1e6
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"

* pzamp output and R_pz current in power-down
meas tran pz_out_pd_v avg v(xdut.pz_out) from=110u to=120u
let rpz_drop = v(xdut.csa_out) - v(xdut.xpz.xnet.x)
meas tran rpz_drop_pd avg rpz_drop from=110u to=120u
meas tran rst_pd_v avg v(xdut.rst) from=110u to=120u
let rpz_current_pd_na = rpz_drop_pd / 417e3 * 1e9
echo "rpz_current_pd_na = $&rpz_current_pd_na"
.endc
.end
