* hold plate of accrue_sample_mim: Z by AC current at 1 kHz with the switch off
* Z is biased at each level by an ideal source with VGND at 0. The charge over the swing
* from 0 to VDD comes from the same AC method, because the Liberty pin capacitance and the
* net's switching energy follow that charge and not the value at 0.9 V.
.csparam vdd={vdd}
Vpwr vpwr 0 {vdd}
Ven en 0 0
Va a 0 0
Vz z 0 dc 0.9 ac 1
Xswitch a en 0 0 vpwr vpwr z accrue_sample_mim
.control
* Vectors made after the first analysis would belong to its plot and vanish with it,
* so every vector is made here.
let freq = 1e3
let levels = 0.3 + 0.1 * vector(13)
let held = vector(13)
let steps = 36
let swing = vector(steps + 1)
let level = 0
let step = 0

* exercise levels, 0.3 to 1.5 V
while level < 13
  alter vz dc = levels[level]
  ac lin 1 $&freq $&freq
  let held[level] = -imag(i(vz)) / (2 * pi * freq)
  let level = level + 1
end
let c_pf = held[6] * 1e12
let variation_pct = (vecmax(held) - vecmin(held)) / held[6] * 100
print c_pf variation_pct

* swing from 0 to VDD, trapezoid rule
while step <= steps
  alter vz dc = vdd * step / steps
  ac lin 1 $&freq $&freq
  let swing[step] = -imag(i(vz)) / (2 * pi * freq)
  let step = step + 1
end
let charge = (mean(swing) * (steps + 1) - (swing[0] + swing[steps]) / 2) * vdd / steps
let swing_pf = charge / vdd * 1e12
let switching_fj = 0.5 * charge * vdd * 1e15
print swing_pf switching_fj
.endc
.end
