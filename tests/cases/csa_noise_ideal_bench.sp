CSA noise shares through an ideal charge amplifier and CR-RC^2 shaper
.param tau=0.88u shaping_resistance=1k charge=1f delay=1u

* unused pins of the stand-in cell
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 dc 0 ac 1
Vvbp vbp 0 0
Vvbn vbn 0 0
Vvbnc vbnc 0 0

* amplifier on the strip
Xdut in vcsa out vbp vbn vbnc vdd 0 csa_amp
Cstrip in 0 5p
Cf out in 200f
Rf out in 1e12 noisy=0
Icharge in 0 dc 0 pulse(0 {charge/1n} {delay} 0.1n 0.1n 0.9n 1)

* CR
Cdifferentiator out differentiator {tau/shaping_resistance}
Rdifferentiator differentiator 0 {shaping_resistance} noisy=0
Edifferentiator stage1 0 differentiator 0 1

* RC twice
Rintegrator1 stage1 integrator1 {shaping_resistance} noisy=0
Cintegrator1 integrator1 0 {tau/shaping_resistance}
Eintegrator1 stage2 0 integrator1 0 1
Rintegrator2 stage2 integrator2 {shaping_resistance} noisy=0
Cintegrator2 integrator2 0 {tau/shaping_resistance}
Eintegrator2 shaped 0 integrator2 0 1

.control
noise v(shaped) vvcsa dec 50 10 100e6 1
setplot noise2
print all > noise_contributions.txt
destroy all

* 1 fC is 6241.509 electrons
tran 2n 8u 0 2n
let signal = v(shaped) - v(shaped)[0]
meas tran peak max signal from=1u to=8u
let charge_gain = peak/6241.509074
print charge_gain
.endc
