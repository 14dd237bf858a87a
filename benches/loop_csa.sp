* loop_csa
.include ../cells/csa.spice
.include ../cells/pzgain.spice

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* Control inputs, power-down released
VPD pdsrc 0 0 pulse(0 0 0 1n 1n 1 2)
RPD pdsrc pd 1k
VPDB pdb 0 {vdd}
VRST rst 0 0
VREF vref 0 {0.79*vdd}

* detector capacitance, 10 pF unless a run sets it
.param cdet=10p

* Charge amplifier with its real load, loop closed
* The PZ network returns to VREF, which stands in for the pzamp's virtual ground, so R2 sits idle.
IBN ibn 0 {(vdd-0.6)/120k}
Cdet in 0 {cdet}
Ileak in 0 1n
Xcsa in csa_out rst pd pdb ibn vdd 0 csa
Iout 0 csa_out dc 0 ac 1
Xpz csa_out vref vref 0 pznet

* Same circuit with the loop opened between amplifier and feedback network
IBNL ibnl 0 {(vdd-0.6)/120k}
CdetL inl 0 {cdet}
IleakL inl 0 1n
Vsense inl inal 0
Xamp inal ao rst pd pdb ibnl vddl 0 csa_amp
Xfeedback inl co rst pd 0 csa_feedback
Vinj co ao dc 0 ac 0
Iinj 0 co dc 0 ac 0
XpzL co vref vref 0 pznet

* Start the operating point near the charge amplifier's idle level. Source stepping can
* otherwise settle on a false solution of the res_xhigh_po string, with IN near -1 V
* and CSA_OUT above VDD, whose loop gain never crosses 0 dB.
.nodeset v(in)=0.55 v(csa_out)=0.57 v(inl)=0.55 v(co)=0.57 v(ao)=0.57

* Feedback capacitor unit alone
Vunit unit 0 dc 0 ac 0
Xcu unit 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1

* Report the operating point with RST open
op
let isup = -i(vdd)*1e6
echo "in_v = $&v(in)"
echo "csa_out_v = $&v(csa_out)"
echo "supply_ua = $&isup"
echo "split_in_v = $&v(inl)"

* Inject voltage, then current, with RST open
alter Vinj acmag=1
alter Iinj acmag=0
alter Iout acmag=0
alter Vunit acmag=1
ac dec 40 1 10g
let tv = -v(ao)/v(co)
let yin = i(vsense)/v(inl)
alter Vinj acmag=0
alter Iinj acmag=1
alter Iout acmag=1
alter Vunit acmag=0
ac dec 40 1 10g
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))

* Combine the injections
let topen = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let topen_db = db(topen)
let topen_ph = 180/pi*cph(topen)
meas ac fc_open when topen_db=0 fall=1
meas ac ph_open find topen_ph at=fc_open
meas ac ph_open_10 find topen_ph at=10
let aph = 180/pi*cph(ac1.v(ao)/ac1.v(inl))
meas ac aph_10 find aph at=10
meas ac t_open_1k find topen_db at=1e3
let aol = db(ac1.v(ao)/ac1.v(inl))
meas ac aol_1k find aol at=1e3
let zmag = mag(ac2.v(csa_out))
meas ac rout_1m find zmag at=1e6
let cin = imag(ac1.yin)/(2*pi*frequency)*1e12
meas ac cin_1m find cin at=1e6
let cu = -imag(ac1.i(vunit))/(2*pi*frequency)*1e15
meas ac cu_1m find cu at=1e6
let pm_open = 180 + ph_open
let cdet_pf = @cdet[capacitance] * 1e12
let ctot = cin_1m + cdet_pf + cu_1m/1000
set pm_open = $&pm_open
set fc_open = $&fc_open
set t_open = $&t_open_1k
set ph_open_10 = $&ph_open_10
set aph_10 = $&aph_10
set aol = $&aol_1k
set rout = $&rout_1m
set cin = $&cin_1m
set cu = $&cu_1m
set ctot = $&ctot
set cdet = $&cdet_pf

* Repeat with RST closed
let vsupply = op1.v(vdd)
alter VRST = $&vsupply
op
echo "csa_out_rst_closed_v = $&v(csa_out)"
alter Vinj acmag=1
alter Iinj acmag=0
alter Iout acmag=0
ac dec 40 1 10g
let tv = -v(ao)/v(co)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1 10g
let ti = ac4.i(vinj)/(1 - ac4.i(vinj))
let tclosed = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tclosed_db = db(tclosed)
let tclosed_ph = 180/pi*cph(tclosed)
meas ac fc_closed when tclosed_db=0 fall=1
meas ac ph_closed find tclosed_ph at=fc_closed
let pm_closed = 180 + ph_closed
let pm_open = $pm_open
let pm = min(pm_open, pm_closed)

* Print the figures
echo "phase_margin_deg = $&pm"
echo "phase_margin_rst_open_deg = $pm_open"
echo "phase_margin_rst_closed_deg = $&pm_closed"
let fco = $fc_open/1e6
echo "crossover_rst_open_mhz = $&fco"
let fcc = fc_closed/1e6
echo "crossover_rst_closed_mhz = $&fcc"
echo "loop_gain_1khz_db = $t_open"
echo "loop_gain_phase_10hz_deg = $ph_open_10"
echo "amplifier_phase_10hz_deg = $aph_10"
echo "open_loop_gain_db = $aol"
echo "rout_1mhz_ohm = $rout"
echo "input_capacitance_pf = $cin"
echo "unit_c_ff = $cu"
echo "total_input_capacitance_pf = $ctot"
echo "detector_capacitance_pf = $cdet"
.endc
.end
