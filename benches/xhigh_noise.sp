Resistor thermal noise check

* one R_u unit of res_xhigh_po and one res_high_po resistor, each fed by a current source
Ixhigh 0 nxhigh dc 1u ac 1
Xxhigh nxhigh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=56.5
Ihigh 0 nhigh dc 1u ac 1
Xhigh nhigh 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

.control
set num_threads=1

* resistance from the operating point
op
let xhigh_ohms = v(nxhigh) / 1u
let high_ohms = v(nhigh) / 1u
echo "xhigh_ohms = $&xhigh_ohms"
echo "high_ohms = $&high_ohms"

* noise density at each resistor
noise v(nxhigh) Ixhigh lin 3 1k 3k
let xhigh_density = noise1.onoise_spectrum[1]
echo "xhigh_density_v = $&xhigh_density"
noise v(nhigh) Ihigh lin 3 1k 3k
let high_density = noise3.onoise_spectrum[1]
echo "high_density_v = $&high_density"
.endc
.end
