Andivo bias start-up bench

* supply, reference resistor, power-down released at 5 us and asserted at 40 us
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 40u 0 40.001u {vdd})
RPD pd_drive pd 1k

* bias block with a PMOS diode load on every output, as in the blocks
Xbias ibias pd pdb rst vref ib1 ib2 ib3 ib4 vdd 0 bias
Vprobe1 ib1 load1 0
Vprobe2 ib2 load2 0
Vprobe3 ib3 load3 0
Vprobe4 ib4 load4 0
XMload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMload3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMload4 load4 load4 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Cvref vref 0 1p

.control
set num_threads=1
save v(vdd) v(rst) v(vref) v(ibias) i(Vprobe1) i(Vprobe4) i(VDD)
tran 10n 60u 0 50n

* reset hold after release
meas tran rst_fall when v(rst)={vdd/2} fall=1
let rst_hold_us = (rst_fall - 5e-6) * 1e6
echo "rst_hold_us = $&rst_hold_us"

* reference and outputs while active
meas tran ib_first find i(Vprobe1) at=35u
meas tran ib_last find i(Vprobe4) at=35u
meas tran vref_active find v(vref) at=35u
meas tran vref_at_rst find v(vref) when v(rst)={vdd/2} fall=1
meas tran ibias_v find v(ibias) at=35u
let ib_ua = -ib_first * 1e6
let ib_spread_pct = 100 * (ib_first - ib_last) / ib_first
let vref_ratio = vref_active / {vdd}
let vref_at_rst_mv = (vref_active - vref_at_rst) * 1e3
echo "ib_ua = $&ib_ua"
echo "ib_spread_pct = $&ib_spread_pct"
echo "vref_ratio = $&vref_ratio"
echo "vref_error_at_rst_mv = $&vref_at_rst_mv"
echo "ibias_v = $&ibias_v"

* bias start-up: first output within 2 % of its final value
meas tran ib_settle when i(Vprobe1)={0.98*ib_first} cross=1
let startup_us = (ib_settle - 5e-6) * 1e6
echo "startup_us = $&startup_us"

* supply current while active and after PD is asserted again
meas tran idd_active avg i(VDD) from=30u to=39u
meas tran idd_pd avg i(VDD) from=55u to=60u
let active_ua = -idd_active * 1e6
let pd_na = -idd_pd * 1e9
echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
.endc
.end
