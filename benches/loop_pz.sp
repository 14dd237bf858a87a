* loop_pz
.include ../cells/pzgain.spice

VDD vdd 0 {vdd}
VREF vref 0 {0.79*vdd}

* power-down released
VPD pdsrc 0 pulse(0 0 0 1n 1n 1 2)
RPD pdsrc pd 1k
VPDB pdb 0 {vdd}

* bias sink standing in for the bias block
IBN ibn 0 {(vdd-0.6)/120k}

* CSA output stand-in
VCSA csa 0 0.6
RCSA csa in 50

* PZ network and op-amp, loop opened at the op-amp output by injection sources
XNET in sum out 0 pznet
XAMP vref sum amp pd pdb ibn vdd 0 pzamp
Vinj out amp dc 0 ac 0
Iinj 0 out dc 0 ac 0

* shaper input resistor, sized as in the shaper, to an AC ground at the baseline
XRSK out sk 0 sky130_fd_pr__res_high_po w=1 l=40.8
VSK sk 0 {0.79*vdd+0.031}


.control
set num_threads=1
op
echo "out_dc_v = $&v(out)"
echo "sum_dc_v = $&v(sum)"
let isup = -i(vdd)*1e6
echo "supply_ua = $&isup"

* voltage injection
alter Vinj acmag=1
alter Iinj acmag=0
ac dec 40 1k 1g
let tv = -v(amp)/v(out)

* current injection
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1k 1g
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))

* combine both injections
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
meas ac a0 find tdb at=1k
let pm = 180 + phu
echo "phase_margin_deg = $&pm"
let ugmhz = ugf/1e6
echo "unity_gain_mhz = $&ugmhz"
echo "loop_gain_1khz_db = $&a0"
.endc
.end
