* Shaper follower loop gain
.include ../cells/shaper.spice

VDD vdd 0 {vdd}

* power-down released
VPDSRC pdsrc 0 pulse(0 0 0 1n 1n 1 2)
RPD pdsrc pd 1k
VPDB pdb 0 {vdd}

* bias sinks standing in for the bias block
IBSK ibsk 0 {(vdd-0.6)/120k}
IBBUF ibbuf 0 {(vdd-0.6)/120k}

* pz stage output at its baseline
VSRC src 0 {0.79*vdd+0.03}
RSRC src in 20

* follower loop opened at the opamp output
Xnet in n2 out 0 sknet
Xamp n2 out amp pd pdb ibsk vdd 0 opamp
Vinj out amp dc 0 ac 0
Iinj 0 out dc 0 ac 0

* buffer with the adc load
Xbuf out bout pd pdb 0 ibbuf vdd 0 buffer
CADC bout 0 2p

.control
set num_threads=1
op
let isup = -i(vdd)*1e6
let ibuf = @m.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i2 = @m.xamp.xn9.msky130_fd_pr__nfet_01v8[id]*1e6
let itail = @m.xamp.xnt.msky130_fd_pr__nfet_01v8[id]*1e6
let ifold = @m.xamp.xp6.msky130_fd_pr__pfet_01v8[id]*1e6
echo "op_sk_out_v = $&v(out)"
echo "op_out_v = $&v(bout)"
echo "op_x1_v = $&v(xamp.x1)"
echo "op_fb_v = $&v(xamp.fb)"
echo "op_tail_v = $&v(xamp.tail)"
echo "op_vbc_v = $&v(xamp.vbc)"
echo "op_ibn_v = $&v(ibsk)"
echo "op_tail_ua = $&itail"
echo "op_fold_branch_ua = $&ifold"
echo "op_stage2_ua = $&i2"
echo "op_buffer_ua = $&ibuf"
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
if pm > 360
  let pm = pm - 360
end
echo "phase_margin_deg = $&pm"
let ugmhz = ugf/1e6
echo "unity_gain_mhz = $&ugmhz"
echo "loop_gain_1khz_db = $&a0"
.endc
.end
