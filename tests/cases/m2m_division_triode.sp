m2m_division_triode: the same divider of triode units, leg currents against binary
* the ladder's own unit from cells/m2m_ladder.spice with every gate at vdd, the bus held at 0.6 V
* and 80 uA drawn from the bottom node, so every unit stays out of saturation.
* In an ideal divider every printed ratio is 1.
.include header.spice
.include ../../cells/m2m_ladder.spice

.subckt unit d g s
Xunit d g s 0 m2m_unit
.ends

.subckt section node below mid top vg
Xlower mid vg node unit
Xupper top vg mid unit
Xseries below vg node unit
.ends

Xs9 bottom n8 m9 t9 vg section
Xs8 n8 n7 m8 t8 vg section
Xs7 n7 n6 m7 t7 vg section
Xs6 n6 n5 m6 t6 vg section
Xs5 n5 n4 m5 t5 vg section
Xs4 n4 n3 m4 t4 vg section
Xs3 n3 n2 m3 t3 vg section
Xs2 n2 n1 m2 t2 vg section
Xs1 n1 n0 m1 t1 vg section
Xlower0 m0 vg n0 unit
Xupper0 t0 vg m0 unit
Xend_lower mend vg n0 unit
Xend_upper tend vg mend unit

Vbus bus 0 0.6
Vg vg 0 {vdd}
Ibottom bottom 0 80u
V9 bus t9 0
V8 bus t8 0
V7 bus t7 0
V6 bus t6 0
V5 bus t5 0
V4 bus t4 0
V3 bus t3 0
V2 bus t2 0
V1 bus t1 0
V0 bus t0 0
Vend bus tend 0

.control
set num_threads=1
op
let k = 0
while k < 10
  let ratio = i(V$&k)/i(Vend)/2^k
  echo "ratio_$&k = $&ratio"
  let k = k + 1
end
let bottom = v(bottom)
let lsb_node = v(n0)
echo "bottom_v = $&bottom"
echo "lsb_node_v = $&lsb_node"
.endc
.end
