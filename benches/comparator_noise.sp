comparator preamplifier noise, fast mode, inputs at vcm - 0.15 V

* bias and clock
Vdd vdd 0 {vdd}
Ibias ib 0 10u
Vclk clk 0 {vdd}
Ven strobe_en 0 {vdd}

* differential drive around the common mode
Vcm cm 0 {0.82*vdd-0.15}
Vsig sig 0 dc 0 ac 1
Ep inp cm sig 0 0.5
En inn cm sig 0 -0.5

X1 inp inn clk strobe_en out ib vdd 0 comparator
Cload out 0 5f

* klu breaks .noise
.options sparse

.control
set num_threads=1

ac lin 1 1k 1k
let gain = abs(v(x1.plus)-v(x1.minus))
let gain_db = db(gain)

* With clk high the latch rests in reset and loads the preamplifier with its input
* capacitance, but adds no noise. The strobe samples the whole preamplifier output
* noise, whose band is set by the preamplifier's own output pole, so the output noise
* is integrated from 1 Hz to 10 GHz and divided by the low-frequency gain. This is an
* estimate from .noise, because ngspice has no periodic noise analysis.
noise v(x1.plus, x1.minus) Vsig dec 20 1 10g
setplot noise2
let noise_uv = 1e6*onoise_total/ac1.gain

echo comparator_noise
print ac1.gain_db
print noise2.noise_uv
.endc
.end
