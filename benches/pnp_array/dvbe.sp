* pnp_array: VBE difference of the 1 and N sides at equal emitter currents

.param ibias = 150n
* the small unit at the same current density
.param ibias_small = {150n * 0.68 * 0.68 / (3.4 * 3.4)}

Vss vss 0 0

Xn2 ea_n2 eb_n2 vss pnp_array_n2
Xn3 ea_n3 eb_n3 vss pnp_array_n3
Xn4 ea_n4 eb_n4 vss pnp_array_n4
Xn5 ea_n5 eb_n5 vss pnp_array_n5
Xn6 ea_n6 eb_n6 vss pnp_array_n6
Xn7 ea_n7 eb_n7 vss pnp_array_n7
Xn8 ea_n8 eb_n8 vss pnp_array_n8
Xn8_small ea_n8_small eb_n8_small vss pnp_array_n8_small

In2a vss ea_n2 {ibias}
In2b vss eb_n2 {ibias}
In3a vss ea_n3 {ibias}
In3b vss eb_n3 {ibias}
In4a vss ea_n4 {ibias}
In4b vss eb_n4 {ibias}
In5a vss ea_n5 {ibias}
In5b vss eb_n5 {ibias}
In6a vss ea_n6 {ibias}
In6b vss eb_n6 {ibias}
In7a vss ea_n7 {ibias}
In7b vss eb_n7 {ibias}
In8a vss ea_n8 {ibias}
In8b vss eb_n8 {ibias}
In8_small_a vss ea_n8_small {ibias_small}
In8_small_b vss eb_n8_small {ibias_small}

.control
dc temp 25 45 1

* least-squares slope of VBE(A) - VBE(B) against (k/q) ln N
let t = "temp-sweep"
let t_mean = mean(t)
compose ratios values 2 3 4 5 6 7 8 8
let index = 0
foreach cell n2 n3 n4 n5 n6 n7 n8 n8_small
  let n = ratios[index]
  let index = index + 1
  let d = v(ea_$cell) - v(eb_$cell)
  let slope = mean((t - t_mean) * (d - mean(d))) / mean((t - t_mean) * (t - t_mean))
  let slope_err_pct = 100 * (slope / (8.617333262e-5 * ln(n)) - 1)
  echo pnp_array_$cell
  print slope_err_pct
end
.endc

.end
