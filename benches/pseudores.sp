* pseudores: the pseudo-resistor alone, a held at vdd/2 above the substrate, b driven through 10 kohm

* the ground node is the held terminal, so that a, m and b sit near 0 V, where vntol and not
* reltol decides how well ngspice resolves them: their currents are femtoamperes

* b above a: a held at node 0, b driven
vsub sub 0 {-vdd/2}
ra 0 a_m 10k
vma a_m a dc 0
vb b_s 0 dc 0 ac 1
rb b_s b 10k
xdut a b sub juramp_pseudores
cw_a a sub 2f
cw_b b sub 2f

* b below a: the same bias shifted to hold b at node 0, with a and the substrate driven together
* by the same source; a sweep that steps b downward from a sticks at ss_cold
vsubn b_s subn {vdd/2}
ran b_s an_m 10k
vman an_m an dc 0
rbn 0 bn_m 10k
vmbn bn_m bn dc 0
xneg an bn subn juramp_pseudores
cw_an an subn 2f
cw_bn bn subn 2f

.control
* default reltol: tighter, the sweeps fall back to the transient operating point at ss_cold
option abstol=1e-18 vntol=1e-9

* one sweep from b = a outward; i(vma) and i(vman) are the currents into and out of a
dc vb 0 0.3 0.001
let ip = -i(vma)
let in = -i(vman)
meas dc i_zero find ip at=0
meas dc i_p10 find ip at=0.01
meas dc i_pos find ip at=0.3
meas dc i_n10 find in at=0.01
meas dc i_neg find in at=0.3

* symmetry at +-0.3 V, the larger of the two ratios
let ratio = abs(i_pos / i_neg)
if ratio < 1
  let ratio = 1 / ratio
end
echo "symmetry = $&ratio"

* chord resistance over +-10 mV, and b - a where the current into a is zero
let r = 0.02 / (i_p10 - i_n10)
let r_gohm = r / 1e9
let drop_mv = -i_zero * r * 1000
echo "r_gohm = $&r_gohm"
echo "drop_mv = $&drop_mv"

* coupling from b to a at 1 kHz
op
ac lin 1 1k 1k
let coupling_ff = -imag(i(vma)) / (2 * pi * 1e3) * 1e15
echo "coupling_ff = $&coupling_ff"
.endc
.end
