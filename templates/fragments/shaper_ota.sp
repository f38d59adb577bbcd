* Two-stage Miller OTA of the shaper. comp is the first stage's output, for the compensation outside.
.subckt shaper_ota inp inn out comp vbo vdd vss
Xinput_n mirror inn tail vss ${input_n.model} W=${input_n.wtotal} L=${input_n.l} nf=${input_n.nf}
+ ad='int((${input_n.nf}+1)/2)*${input_n.w}*0.29' as='int((${input_n.nf}+2)/2)*${input_n.w}*0.29'
+ pd='2*int((${input_n.nf}+1)/2)*(${input_n.w}+0.29)' ps='2*int((${input_n.nf}+2)/2)*(${input_n.w}+0.29)'
Xinput_p comp inp tail vss ${input_p.model} W=${input_p.wtotal} L=${input_p.l} nf=${input_p.nf}
+ ad='int((${input_p.nf}+1)/2)*${input_p.w}*0.29' as='int((${input_p.nf}+2)/2)*${input_p.w}*0.29'
+ pd='2*int((${input_p.nf}+1)/2)*(${input_p.w}+0.29)' ps='2*int((${input_p.nf}+2)/2)*(${input_p.w}+0.29)'
Xmirror_a mirror mirror vdd vdd ${mirror_a.model} W=${mirror_a.wtotal} L=${mirror_a.l} nf=${mirror_a.nf}
+ ad='int((${mirror_a.nf}+1)/2)*${mirror_a.w}*0.29' as='int((${mirror_a.nf}+2)/2)*${mirror_a.w}*0.29'
+ pd='2*int((${mirror_a.nf}+1)/2)*(${mirror_a.w}+0.29)' ps='2*int((${mirror_a.nf}+2)/2)*(${mirror_a.w}+0.29)'
Xmirror_b comp mirror vdd vdd ${mirror_b.model} W=${mirror_b.wtotal} L=${mirror_b.l} nf=${mirror_b.nf}
+ ad='int((${mirror_b.nf}+1)/2)*${mirror_b.w}*0.29' as='int((${mirror_b.nf}+2)/2)*${mirror_b.w}*0.29'
+ pd='2*int((${mirror_b.nf}+1)/2)*(${mirror_b.w}+0.29)' ps='2*int((${mirror_b.nf}+2)/2)*(${mirror_b.w}+0.29)'
Xota_tail tail vbo vss vss ${ota_tail.model} W=${ota_tail.wtotal} L=${ota_tail.l} nf=${ota_tail.nf}
+ ad='int((${ota_tail.nf}+1)/2)*${ota_tail.w}*0.29' as='int((${ota_tail.nf}+2)/2)*${ota_tail.w}*0.29'
+ pd='2*int((${ota_tail.nf}+1)/2)*(${ota_tail.w}+0.29)' ps='2*int((${ota_tail.nf}+2)/2)*(${ota_tail.w}+0.29)'
Xdrive out comp vdd vdd ${drive.model} W=${drive.wtotal} L=${drive.l} nf=${drive.nf}
+ ad='int((${drive.nf}+1)/2)*${drive.w}*0.29' as='int((${drive.nf}+2)/2)*${drive.w}*0.29'
+ pd='2*int((${drive.nf}+1)/2)*(${drive.w}+0.29)' ps='2*int((${drive.nf}+2)/2)*(${drive.w}+0.29)'
Xsink out vbo vss vss ${sink.model} W=${sink.wtotal} L=${sink.l} nf=${sink.nf}
+ ad='int((${sink.nf}+1)/2)*${sink.w}*0.29' as='int((${sink.nf}+2)/2)*${sink.w}*0.29'
+ pd='2*int((${sink.nf}+1)/2)*(${sink.w}+0.29)' ps='2*int((${sink.nf}+2)/2)*(${sink.w}+0.29)'
.ends shaper_ota
