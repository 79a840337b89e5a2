C1, C2 and C_rep from their extractions, between plates and from each plate to vss

* The arrays use no supply. The corner's supply is set for every deck, so it is
* defined here and left unconnected.
vdd vdd 0 {vdd}

* DRIVEN PLATES
* A plate driven with the other held at AC ground draws the floating capacitance
* through the other plate's source, and the plate's own capacitance to vss on top.
vc1a c1a 0 dc 0 ac 1
vc1b c1b 0 dc 0 ac 0
xc1 c1a c1b 0 integrator_c1
vc2a c2a 0 dc 0 ac 1
vc2b c2b 0 dc 0 ac 0
xc2 c2a c2b 0 integrator_c2
vcrepa crepa 0 dc 0 ac 1
vcrepb crepb 0 dc 0 ac 0
xcrep crepa crepb 0 integrator_crep

.control
let omega = 2 * pi * 1000

* PLATE A DRIVEN
ac lin 1 1000 1000
let c1_pf = abs(imag(i(vc1b))) / omega * 1e12
let c1_a_pf = abs(imag(i(vc1a))) / omega * 1e12 - c1_pf
let c2_pf = abs(imag(i(vc2b))) / omega * 1e12
let c2_a_pf = abs(imag(i(vc2a))) / omega * 1e12 - c2_pf
let crep_pf = abs(imag(i(vcrepb))) / omega * 1e12
let crep_a_pf = abs(imag(i(vcrepa))) / omega * 1e12 - crep_pf
echo "c1_pf = $&c1_pf"
echo "c1_a_pf = $&c1_a_pf"
echo "c2_pf = $&c2_pf"
echo "c2_a_pf = $&c2_a_pf"
echo "crep_pf = $&crep_pf"
echo "crep_a_pf = $&crep_a_pf"

* PLATE B DRIVEN
alter vc1a acmag = 0
alter vc1b acmag = 1
alter vc2a acmag = 0
alter vc2b acmag = 1
alter vcrepa acmag = 0
alter vcrepb acmag = 1
ac lin 1 1000 1000
let c1_b = abs(imag(i(vc1b))) / omega * 1e12 - abs(imag(i(vc1a))) / omega * 1e12
let c2_b = abs(imag(i(vc2b))) / omega * 1e12 - abs(imag(i(vc2a))) / omega * 1e12
let crep_b = abs(imag(i(vcrepb))) / omega * 1e12 - abs(imag(i(vcrepa))) / omega * 1e12
echo "c1_b_pf = $&c1_b"
echo "c2_b_pf = $&c2_b"
echo "crep_b_pf = $&crep_b"
.endc
.end
