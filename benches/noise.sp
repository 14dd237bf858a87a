Andivo noise bench
.include ../cells/csa.spice
.include ../cells/pzgain.spice
.include ../cells/shaper.spice
.include ../cells/andivo.spice

* supply, reference resistor, power-down driver
VDD vdd 0 {vdd}
RBIAS vdd ibias 120k
VPD pd_drive 0 PULSE(0 0 0 1n 1n 1 2)
RPD pd_drive pd 1k

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* detector with an 80 fC impulse; Iimp is also the noise input
Cdet in 0 {cdet}
Ileak in 0 1n
Iimp in 0 dc 0 ac 1 PWL(0 0 1u 0 1.0001u {80f/2n} 1.002u {80f/2n} 1.0021u 0)

XDUT in out pd ibias vdd 0 andivo
CADC out 0 2p

* one resistor unit and one capacitor unit of the pole-zero network, measured at the corner
Iunit_r 0 unit_r dc 1u
Xunit_r unit_r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Vunit_c unit_c 0 dc 0 ac 1
Xunit_c unit_c 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1


.control
set num_threads=1

* reach the operating point by a transient from an unpowered start
* Newton and source stepping can land on a false solution with IN below VSS, and at
* reltol 1e-5 they can fail into a 10 us transient that leaves the baseline drifting.
optran 0 0 0 100n 200u 0

* print the states that the noise run depends on
op
let rst_v = v(xdut.rst)
let csa_out_v = v(xdut.csa_out)
let out_v = v(out)
echo "rst_v = $&rst_v"
echo "csa_out_v = $&csa_out_v"
echo "out_v = $&out_v"
let unit_r_ohms = v(unit_r) / 1u
echo "unit_r_ohms = $&unit_r_ohms"
wrdata noise_op.txt v(xdut.csa_out) v(out)

* capacitor unit at 1 MHz
ac lin 1 1meg 1meg
let unit_c_ff = -imag(i(vunit_c)) / (2 * pi * 1meg) * 1e15
echo "unit_c_ff = $&unit_c_ff"

* noise at the shaper output, with each generator's integrated share
noise v(xdut.sk_out) Iimp dec 20 10 1g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
setplot noise2
print all > noise_shares.txt

* noise at OUT, with each generator's integrated share
noise v(out) Iimp dec 20 10 1g 1
setplot noise3
wrdata noise_out.txt onoise_spectrum
setplot noise4
print all > noise_out_shares.txt

* gain at the shaper output and at OUT
option reltol=1e-5
tran 0.5n 4u 0 2n
wrdata noise_impulse.txt v(xdut.sk_out) v(out)
.endc
.end
