* pseudores: the pseudo-resistor alone, a held at vdd/2 above the substrate, b driven through 10 kohm

* the ground node is vref, so that a, m and b sit near 0 V, where vntol and not reltol
* decides how well ngspice resolves them: their currents are femtoamperes
vsub sub 0 {-vdd/2}
ra 0 a_m 10k
vma a_m a dc 0
vb b_s 0 dc 0 ac 1
rb b_s b 10k
xdut a b sub juramp_pseudores
cw_a a sub 2f
cw_b b sub 2f

.control
* default reltol: tighter, the sweeps fall back to the transient operating point at ss_cold
option abstol=1e-18 vntol=1e-9

* sweeps start at b = a and step outward: from a cold start at +-0.3 V ngspice falls back to
* its transient operating point, which leaves the floating well unsettled
* i(vma) is the current from b to a, negated
dc vb 0 0.3 0.001
let ip = -i(vma)
meas dc i_zero find ip at=0
meas dc i_p10 find ip at=0.01
meas dc i_pos find ip at=0.3
dc vb 0 -0.3 -0.001
let in = -i(vma)
meas dc i_n10 find in at=-0.01
meas dc i_neg find in at=-0.3

* symmetry at +-0.3 V, the larger of the two ratios
let ratio = abs(dc1.i_pos / i_neg)
if ratio < 1
  let ratio = 1 / ratio
end
echo "symmetry = $&ratio"

* chord resistance over +-10 mV, and b - a where the current into a is zero
let r = 0.02 / (dc1.i_p10 - i_n10)
let r_gohm = r / 1e9
let drop_mv = -dc1.i_zero * r * 1000
echo "r_gohm = $&r_gohm"
echo "drop_mv = $&drop_mv"

* coupling from b to a at 1 kHz
op
ac lin 1 1k 1k
let coupling_ff = -imag(i(vma)) / (2 * pi * 1e3) * 1e15
echo "coupling_ff = $&coupling_ff"
.endc
.end
