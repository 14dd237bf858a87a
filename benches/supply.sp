Andivo supply bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply, reference resistor, power-down asserted at 10 us and held for 110 us
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PWL(0 0 10u 0 10.001u {vdd})
RPD pd_drive pd 1k

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector at rest
Cdet in 0 {cdet}
Ileak in 0 1n

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

* the same blocks joined at the top of the deck on their own supply, active, for each block's current
VDDS vdds 0 {vdd}
RBIASS vdds ibias_s 120k
Cdet_s in_s 0 {cdet}
Ileak_s in_s 0 1n
Xbias_s ibias_s 0 pdb_s rst_s vref_s ib_csa_s ib_pz_s ib_sk_s ib_buf_s vdds 0 bias
Xcsa_s in_s csa_out_s rst_s 0 pdb_s ib_csa_s vdds 0 csa
Xpz_s csa_out_s pz_out_s vref_s 0 pdb_s ib_pz_s vdds 0 pzgain
Xsk_s pz_out_s sk_out_s 0 pdb_s ib_sk_s vdds 0 shaper
Xbuf_s sk_out_s out_s 0 pdb_s rst_s ib_buf_s vdds 0 buffer
CADC_s out_s 0 2p
.probe i(Xbias_s,10) i(Xcsa_s,7) i(Xpz_s,7) i(Xsk_s,6) i(Xbuf_s,7) i(RBIASS,1)


.control
set num_threads=1

* reach the operating point by a transient from an unpowered start
* Newton and source stepping can land on a false solution with IN below VSS, and at
* reltol 1e-5 they can fail into a 10 us transient that leaves the baseline drifting.
optran 0 0 0 100n 200u 0

save v(vdd) i(VDD) i(VDDS) v(xdut.pz_out) v(xdut.csa_out) v(xdut.xpz.xnet.x) v(xdut.rst)
+ xcsa_s:vdd#branch xpz_s:vdd#branch xsk_s:vdd#branch xbuf_s:vdd#branch xbias_s:vdd#branch rbiass:n1#branch
tran 10n 120u 0 50n

* each block's supply current while the channel idles
meas tran csa_a avg xcsa_s:vdd#branch from=8u to=10u
meas tran pzgain_a avg xpz_s:vdd#branch from=8u to=10u
meas tran shaper_a avg xsk_s:vdd#branch from=8u to=10u
meas tran buffer_a avg xbuf_s:vdd#branch from=8u to=10u
meas tran bias_a avg xbias_s:vdd#branch from=8u to=10u
meas tran reference_a avg rbiass:n1#branch from=8u to=10u
meas tran split_a avg i(VDDS) from=8u to=10u
let csa_ua = csa_a * 1e6
let pzgain_ua = pzgain_a * 1e6
let shaper_ua = shaper_a * 1e6
let buffer_ua = buffer_a * 1e6
let bias_ua = bias_a * 1e6
let reference_ua = reference_a * 1e6
echo "csa_ua = $&csa_ua"
echo "pzgain_ua = $&pzgain_ua"
echo "shaper_ua = $&shaper_ua"
echo "buffer_ua = $&buffer_ua"
echo "bias_ua = $&bias_ua"
echo "reference_ua = $&reference_ua"

* active power from the idle channel, power-down current after 100 us held
meas tran idd_active avg i(VDD) from=8u to=10u
meas tran idd_pd avg i(VDD) from=110u to=120u
meas tran vdd_v find v(vdd) at=9u
let active_mw = -idd_active * vdd_v * 1e3
let pd_ua = -idd_pd * 1e6
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"

* the joined blocks against the channel
let split_error_pct = 100 * (split_a / idd_active - 1)
echo "split_error_pct = $&split_error_pct"

* pzamp output and R_pz current in power-down
meas tran pz_out_pd_v avg v(xdut.pz_out) from=110u to=120u
let rpz_drop = v(xdut.csa_out) - v(xdut.xpz.xnet.x)
meas tran rpz_drop_pd avg rpz_drop from=110u to=120u
meas tran rst_pd_v avg v(xdut.rst) from=110u to=120u
let rpz_current_pd_na = rpz_drop_pd / 417e3 * 1e9
echo "rpz_current_pd_na = $&rpz_current_pd_na"
.endc
.end
