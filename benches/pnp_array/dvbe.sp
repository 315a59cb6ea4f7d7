* pnp_array: VBE difference of the 1 and N sides at equal emitter currents

.param ibias = 150n

Vss vss 0 0

X2 ea2 eb2 vss pnp_array_n2
X3 ea3 eb3 vss pnp_array_n3
X4 ea4 eb4 vss pnp_array_n4
X5 ea5 eb5 vss pnp_array_n5
X6 ea6 eb6 vss pnp_array_n6
X7 ea7 eb7 vss pnp_array_n7
X8 ea8 eb8 vss pnp_array_n8

I2a vss ea2 {ibias}
I2b vss eb2 {ibias}
I3a vss ea3 {ibias}
I3b vss eb3 {ibias}
I4a vss ea4 {ibias}
I4b vss eb4 {ibias}
I5a vss ea5 {ibias}
I5b vss eb5 {ibias}
I6a vss ea6 {ibias}
I6b vss eb6 {ibias}
I7a vss ea7 {ibias}
I7b vss eb7 {ibias}
I8a vss ea8 {ibias}
I8b vss eb8 {ibias}

.control
dc temp 25 45 1

* least-squares slope of VBE(A) - VBE(B) against (k/q) ln N
let t = "temp-sweep"
let t_mean = mean(t)
foreach n 2 3 4 5 6 7 8
  let d = v(ea$n) - v(eb$n)
  let slope = mean((t - t_mean) * (d - mean(d))) / mean((t - t_mean) * (t - t_mean))
  let slope_err_pct = 100 * (slope / (8.617333262e-5 * ln($n)) - 1)
  echo pnp_array_n$n
  print slope_err_pct
end
.endc

.end
