ENC of one input device through an ideal charge amplifier and CR-RC^2 shaper
.lib ${model_file} ${process}
.temp ${temperature}
.param tau=${shaper.tau} rise=${shaper.rise} shaping_resistance=1k charge=${charge.q}

* device at its table point
* The pfet sources are written from terminal to node, so every value is a
* magnitude. Gate, source and bulk sit on voltage sources, which keeps the
* source AC grounded.
Vsource source 0 0
Vgate ${bias.gate} dc ${bias.vgs} ac 1
Vdrain ${bias.drain} dc ${bias.vds}
Vsense drain drain_inner 0
Xdut drain_inner gate source source ${device.model} W=${device.wtotal} L=${device.l} nf=${device.nf}

* drain noise referred to the gate
* Hsense gives the drain current noise in V/rtHz. The control block sets the
* gain of Erefer to 1/gm from the operating point before the noise runs.
Hsense current 0 Vsense 1
Erefer series 0 current 0 1

* noise source switch
* Test decks comment out Vlink and connect Rideal, a known 4kTR source.
${switch.device}Vlink plus series dc 0
${switch.ideal}Rideal plus 0 1k

* ideal charge amplifier
Eamplifier amplifier 0 plus in 1e6
Cinput in 0 ${amplifier.cin}
Cfeedback amplifier in ${amplifier.cf}
Rfeedback amplifier in 1e12 noisy=0
Icharge in 0 dc 0 pulse(0 {charge/1n} ${charge.delay} 0.1n 0.1n 0.9n 1)

* amplifier rise pole
Rrise amplifier rise_pole {shaping_resistance} noisy=0
Crise rise_pole 0 {rise/shaping_resistance}
Erise rise 0 rise_pole 0 1

* CR
Cdifferentiator rise differentiator {tau/shaping_resistance}
Rdifferentiator differentiator 0 {shaping_resistance} noisy=0
Edifferentiator stage1 0 differentiator 0 1

* RC twice
Rintegrator1 stage1 integrator1 {shaping_resistance} noisy=0
Cintegrator1 integrator1 0 {tau/shaping_resistance}
Eintegrator1 stage2 0 integrator1 0 1
Rintegrator2 stage2 integrator2 {shaping_resistance} noisy=0
Cintegrator2 integrator2 0 {tau/shaping_resistance}
Eintegrator2 out 0 integrator2 0 1

.control
op
let device_gm = @m.xdut.m${device.model}[gm]
let device_id = @m.xdut.m${device.model}[id]
print device_gm device_id
alter @erefer[gain] = 1/device_gm

* series noise density
noise v(plus) vgate lin 2 1e3 10e6
setplot noise1
let series_1k = onoise_spectrum[0]
let series_10meg = onoise_spectrum[1]
print series_1k series_10meg
destroy all

* shaped output noise
noise v(out) vgate dec 100 10 100e6
setplot noise2
let output_noise = onoise_total
print output_noise
destroy all

* charge gain
tran ${tran.step} ${tran.stop} 0 ${tran.step}
let shaped = v(out) - v(out)[0]
meas tran peak max shaped from=${charge.delay} to=${tran.stop}
quit
.endc
.end
