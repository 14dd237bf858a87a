Andivo supply rejection bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply with a 1 V AC ripple in series, reference resistor from the rippled rail
VDD vdd_dc 0 {vdd}
VRIPPLE vdd vdd_dc dc 0 ac 1
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector at rest
Cdet in 0 {cdet}
Ileak in 0 1n

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p


.control
set num_threads=1

* reach the operating point by a transient from an unpowered start
optran 0 0 0 100n 200u 0

* print the states that the AC run depends on
op
let rst_v = v(xdut.rst)
let bypass_v = v(xdut.xbias.byp)
let vref_v = v(xdut.vref)
let csa_out_v = v(xdut.csa_out)
let out_v = v(out)
echo "rst_v = $&rst_v"
echo "bypass_v = $&bypass_v"
echo "vref_v = $&vref_v"
echo "csa_out_v = $&csa_out_v"
echo "out_v = $&out_v"
wrdata psrr_op.txt v(xdut.rst) v(xdut.xbias.byp) v(xdut.csa_out) v(out)

* response at OUT to the ripple
ac dec 40 1k 10meg
let out_mag = mag(v(out))
let vdd_mag = mag(v(vdd))
wrdata psrr_ac.txt out_mag vdd_mag
.endc
.end
