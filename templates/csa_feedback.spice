* csa_feedback: switched feedback capacitors, Krummenacher reset with its leakage mirror, fast start
* and the gain decoder. A MIM's top plate is its first terminal. PMOS bodies are vdd, NMOS bodies vss.
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss

* gain decoder: e2, e3 and e4 close capacitors 2 to 4; pz1, pz2 and pz4 add pole-zero replica units
Xnand_e2_na e2 g1 nand_e2_x vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_e2_nb nand_e2_x g0 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_e2_pa e2 g1 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_e2_pb e2 g0 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_e3_n e3 g1 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_e3_p e3 g1 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnor_e4_na e4 g1 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnor_e4_nb e4 g0 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnor_e4_pa nor_e4_x g1 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnor_e4_pb e4 g0 nor_e4_x vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_pz1_n pz1 e4 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_pz1_p pz1 e4 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_pz2_n pz2 e3 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_pz2_p pz2 e3 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_pz4_n pz4 e2 vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_pz4_p pz4 e2 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'

* fast and its delayed release, so the series switches close only after the fast-start switch is open
Xinv_fast_n fastb fast vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_fast_p fastb fast vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_late1_n late_b fastb vss vss ${delay_n.model} W=${delay_n.wtotal} L=${delay_n.l} nf=${delay_n.nf}
+ ad='int((${delay_n.nf}+1)/2)*${delay_n.w}*0.29' as='int((${delay_n.nf}+2)/2)*${delay_n.w}*0.29'
+ pd='2*int((${delay_n.nf}+1)/2)*(${delay_n.w}+0.29)' ps='2*int((${delay_n.nf}+2)/2)*(${delay_n.w}+0.29)'
Xinv_late1_p late_b fastb vdd vdd ${delay_p.model} W=${delay_p.wtotal} L=${delay_p.l} nf=${delay_p.nf}
+ ad='int((${delay_p.nf}+1)/2)*${delay_p.w}*0.29' as='int((${delay_p.nf}+2)/2)*${delay_p.w}*0.29'
+ pd='2*int((${delay_p.nf}+1)/2)*(${delay_p.w}+0.29)' ps='2*int((${delay_p.nf}+2)/2)*(${delay_p.w}+0.29)'
Xinv_late2_n release late_b vss vss ${delay_n.model} W=${delay_n.wtotal} L=${delay_n.l} nf=${delay_n.nf}
+ ad='int((${delay_n.nf}+1)/2)*${delay_n.w}*0.29' as='int((${delay_n.nf}+2)/2)*${delay_n.w}*0.29'
+ pd='2*int((${delay_n.nf}+1)/2)*(${delay_n.w}+0.29)' ps='2*int((${delay_n.nf}+2)/2)*(${delay_n.w}+0.29)'
Xinv_late2_p release late_b vdd vdd ${delay_p.model} W=${delay_p.wtotal} L=${delay_p.l} nf=${delay_p.nf}
+ ad='int((${delay_p.nf}+1)/2)*${delay_p.w}*0.29' as='int((${delay_p.nf}+2)/2)*${delay_p.w}*0.29'
+ pd='2*int((${delay_p.nf}+1)/2)*(${delay_p.w}+0.29)' ps='2*int((${delay_p.nf}+2)/2)*(${delay_p.w}+0.29)'

* series switch enables
Xnand_s2_na s2b e2 nand_s2_x vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s2_nb nand_s2_x release vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s2_pa s2b e2 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_s2_pb s2b release vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_s2_n s2 s2b vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_s2_p s2 s2b vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_s3_na s3b e3 nand_s3_x vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s3_nb nand_s3_x release vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s3_pa s3b e3 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_s3_pb s3b release vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_s3_n s3 s3b vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_s3_p s3 s3b vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_s4_na s4b e4 nand_s4_x vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s4_nb nand_s4_x release vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnand_s4_pa s4b e4 vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnand_s4_pb s4b release vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_s4_n s4 s4b vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_s4_p s4 s4b vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'

* fast-start switch through two inverters
Xinv_drive1_n drive_b fast vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_drive1_p drive_b fast vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xinv_drive2_n drive drive_b vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xinv_drive2_p drive drive_b vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xfast_switch out drive in vss ${fast_switch.model} W=${fast_switch.wtotal} L=${fast_switch.l} nf=${fast_switch.nf}
+ ad='int((${fast_switch.nf}+1)/2)*${fast_switch.w}*0.29' as='int((${fast_switch.nf}+2)/2)*${fast_switch.w}*0.29'
+ pd='2*int((${fast_switch.nf}+1)/2)*(${fast_switch.w}+0.29)' ps='2*int((${fast_switch.nf}+2)/2)*(${fast_switch.w}+0.29)'

* feedback capacitor 1 (1 unit), parked on vref_out while open
Xseries1_n plate1 release out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xseries1_p plate1 late_b out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xpark1_n plate1 late_b vref_out vss ${park_n.model} W=${park_n.wtotal} L=${park_n.l} nf=${park_n.nf}
+ ad='int((${park_n.nf}+1)/2)*${park_n.w}*0.29' as='int((${park_n.nf}+2)/2)*${park_n.w}*0.29'
+ pd='2*int((${park_n.nf}+1)/2)*(${park_n.w}+0.29)' ps='2*int((${park_n.nf}+2)/2)*(${park_n.w}+0.29)'
Xpark1_p plate1 release vref_out vdd ${park_p.model} W=${park_p.wtotal} L=${park_p.l} nf=${park_p.nf}
+ ad='int((${park_p.nf}+1)/2)*${park_p.w}*0.29' as='int((${park_p.nf}+2)/2)*${park_p.w}*0.29'
+ pd='2*int((${park_p.nf}+1)/2)*(${park_p.w}+0.29)' ps='2*int((${park_p.nf}+2)/2)*(${park_p.w}+0.29)'
Xcf1_1 plate1 in ${unit.model} W=${unit.w} L=${unit.l}

* feedback capacitor 2 (1 unit), parked on vref_out while open
Xseries2_n plate2 s2 out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xseries2_p plate2 s2b out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xpark2_n plate2 s2b vref_out vss ${park_n.model} W=${park_n.wtotal} L=${park_n.l} nf=${park_n.nf}
+ ad='int((${park_n.nf}+1)/2)*${park_n.w}*0.29' as='int((${park_n.nf}+2)/2)*${park_n.w}*0.29'
+ pd='2*int((${park_n.nf}+1)/2)*(${park_n.w}+0.29)' ps='2*int((${park_n.nf}+2)/2)*(${park_n.w}+0.29)'
Xpark2_p plate2 s2 vref_out vdd ${park_p.model} W=${park_p.wtotal} L=${park_p.l} nf=${park_p.nf}
+ ad='int((${park_p.nf}+1)/2)*${park_p.w}*0.29' as='int((${park_p.nf}+2)/2)*${park_p.w}*0.29'
+ pd='2*int((${park_p.nf}+1)/2)*(${park_p.w}+0.29)' ps='2*int((${park_p.nf}+2)/2)*(${park_p.w}+0.29)'
Xcf2_1 plate2 in ${unit.model} W=${unit.w} L=${unit.l}

* feedback capacitor 3 (2 units), parked on vref_out while open
Xseries3_n plate3 s3 out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xseries3_p plate3 s3b out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xpark3_n plate3 s3b vref_out vss ${park_n.model} W=${park_n.wtotal} L=${park_n.l} nf=${park_n.nf}
+ ad='int((${park_n.nf}+1)/2)*${park_n.w}*0.29' as='int((${park_n.nf}+2)/2)*${park_n.w}*0.29'
+ pd='2*int((${park_n.nf}+1)/2)*(${park_n.w}+0.29)' ps='2*int((${park_n.nf}+2)/2)*(${park_n.w}+0.29)'
Xpark3_p plate3 s3 vref_out vdd ${park_p.model} W=${park_p.wtotal} L=${park_p.l} nf=${park_p.nf}
+ ad='int((${park_p.nf}+1)/2)*${park_p.w}*0.29' as='int((${park_p.nf}+2)/2)*${park_p.w}*0.29'
+ pd='2*int((${park_p.nf}+1)/2)*(${park_p.w}+0.29)' ps='2*int((${park_p.nf}+2)/2)*(${park_p.w}+0.29)'
Xcf3_1 plate3 in ${unit.model} W=${unit.w} L=${unit.l}
Xcf3_2 plate3 in ${unit.model} W=${unit.w} L=${unit.l}

* feedback capacitor 4 (4 units), parked on vref_out while open
Xseries4_n plate4 s4 out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xseries4_p plate4 s4b out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xpark4_n plate4 s4b vref_out vss ${park_n.model} W=${park_n.wtotal} L=${park_n.l} nf=${park_n.nf}
+ ad='int((${park_n.nf}+1)/2)*${park_n.w}*0.29' as='int((${park_n.nf}+2)/2)*${park_n.w}*0.29'
+ pd='2*int((${park_n.nf}+1)/2)*(${park_n.w}+0.29)' ps='2*int((${park_n.nf}+2)/2)*(${park_n.w}+0.29)'
Xpark4_p plate4 s4 vref_out vdd ${park_p.model} W=${park_p.wtotal} L=${park_p.l} nf=${park_p.nf}
+ ad='int((${park_p.nf}+1)/2)*${park_p.w}*0.29' as='int((${park_p.nf}+2)/2)*${park_p.w}*0.29'
+ pd='2*int((${park_p.nf}+1)/2)*(${park_p.w}+0.29)' ps='2*int((${park_p.nf}+2)/2)*(${park_p.w}+0.29)'
Xcf4_1 plate4 in ${unit.model} W=${unit.w} L=${unit.l}
Xcf4_2 plate4 in ${unit.model} W=${unit.w} L=${unit.l}
Xcf4_3 plate4 in ${unit.model} W=${unit.w} L=${unit.l}
Xcf4_4 plate4 in ${unit.model} W=${unit.w} L=${unit.l}

* reset pair: sense follows out, or vref_out while fast is high
Xsense_out_n sense fastb out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xsense_out_p sense fast out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xsense_ref_n sense fast vref_out vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xsense_ref_p sense fastb vref_out vdd ${switch_p.model} W=${switch_p.wtotal} L=${switch_p.l} nf=${switch_p.nf}
+ ad='int((${switch_p.nf}+1)/2)*${switch_p.w}*0.29' as='int((${switch_p.nf}+2)/2)*${switch_p.w}*0.29'
+ pd='2*int((${switch_p.nf}+1)/2)*(${switch_p.w}+0.29)' ps='2*int((${switch_p.nf}+2)/2)*(${switch_p.w}+0.29)'
Xreset_tail reset_source vbk vdd vdd ${reset_tail.model} W=${reset_tail.wtotal} L=${reset_tail.l} nf=${reset_tail.nf}
+ ad='int((${reset_tail.nf}+1)/2)*${reset_tail.w}*0.29' as='int((${reset_tail.nf}+2)/2)*${reset_tail.w}*0.29'
+ pd='2*int((${reset_tail.nf}+1)/2)*(${reset_tail.w}+0.29)' ps='2*int((${reset_tail.nf}+2)/2)*(${reset_tail.w}+0.29)'
Xpair_sense diode sense reset_source vdd ${reset_pair.model} W=${reset_pair.wtotal} L=${reset_pair.l} nf=${reset_pair.nf}
+ ad='int((${reset_pair.nf}+1)/2)*${reset_pair.w}*0.29' as='int((${reset_pair.nf}+2)/2)*${reset_pair.w}*0.29'
+ pd='2*int((${reset_pair.nf}+1)/2)*(${reset_pair.w}+0.29)' ps='2*int((${reset_pair.nf}+2)/2)*(${reset_pair.w}+0.29)'
Xpair_ref in vref_out reset_source vdd ${reset_pair.model} W=${reset_pair.wtotal} L=${reset_pair.l} nf=${reset_pair.nf}
+ ad='int((${reset_pair.nf}+1)/2)*${reset_pair.w}*0.29' as='int((${reset_pair.nf}+2)/2)*${reset_pair.w}*0.29'
+ pd='2*int((${reset_pair.nf}+1)/2)*(${reset_pair.w}+0.29)' ps='2*int((${reset_pair.nf}+2)/2)*(${reset_pair.w}+0.29)'

* leakage mirror and its filter
Xdiode diode diode vss vss ${reset_diode.model} W=${reset_diode.wtotal} L=${reset_diode.l} nf=${reset_diode.nf}
+ ad='int((${reset_diode.nf}+1)/2)*${reset_diode.w}*0.29' as='int((${reset_diode.nf}+2)/2)*${reset_diode.w}*0.29'
+ pd='2*int((${reset_diode.nf}+1)/2)*(${reset_diode.w}+0.29)' ps='2*int((${reset_diode.nf}+2)/2)*(${reset_diode.w}+0.29)'
Xmirror in mirror_gate vss vss ${reset_diode.model} W=${reset_diode.wtotal} L=${reset_diode.l} nf=${reset_diode.nf}
+ ad='int((${reset_diode.nf}+1)/2)*${reset_diode.w}*0.29' as='int((${reset_diode.nf}+2)/2)*${reset_diode.w}*0.29'
+ pd='2*int((${reset_diode.nf}+1)/2)*(${reset_diode.w}+0.29)' ps='2*int((${reset_diode.nf}+2)/2)*(${reset_diode.w}+0.29)'
Xfilter mirror_gate filter_bias diode vss ${filter.model} W=${filter.wtotal} L=${filter.l} nf=${filter.nf}
+ ad='int((${filter.nf}+1)/2)*${filter.w}*0.29' as='int((${filter.nf}+2)/2)*${filter.w}*0.29'
+ pd='2*int((${filter.nf}+1)/2)*(${filter.w}+0.29)' ps='2*int((${filter.nf}+2)/2)*(${filter.w}+0.29)'
Xfilter_tail filter_bias vbk vdd vdd ${reset_tail.model} W=${reset_tail.wtotal} L=${reset_tail.l} nf=${reset_tail.nf}
+ ad='int((${reset_tail.nf}+1)/2)*${reset_tail.w}*0.29' as='int((${reset_tail.nf}+2)/2)*${reset_tail.w}*0.29'
+ pd='2*int((${reset_tail.nf}+1)/2)*(${reset_tail.w}+0.29)' ps='2*int((${reset_tail.nf}+2)/2)*(${reset_tail.w}+0.29)'
Xfilter_upper filter_bias filter_bias filter_mid vss ${reset_diode.model} W=${reset_diode.wtotal} L=${reset_diode.l} nf=${reset_diode.nf}
+ ad='int((${reset_diode.nf}+1)/2)*${reset_diode.w}*0.29' as='int((${reset_diode.nf}+2)/2)*${reset_diode.w}*0.29'
+ pd='2*int((${reset_diode.nf}+1)/2)*(${reset_diode.w}+0.29)' ps='2*int((${reset_diode.nf}+2)/2)*(${reset_diode.w}+0.29)'
Xfilter_lower filter_mid filter_mid vss vss ${reset_diode.model} W=${reset_diode.wtotal} L=${reset_diode.l} nf=${reset_diode.nf}
+ ad='int((${reset_diode.nf}+1)/2)*${reset_diode.w}*0.29' as='int((${reset_diode.nf}+2)/2)*${reset_diode.w}*0.29'
+ pd='2*int((${reset_diode.nf}+1)/2)*(${reset_diode.w}+0.29)' ps='2*int((${reset_diode.nf}+2)/2)*(${reset_diode.w}+0.29)'
Xcfilt_1 mirror_gate vss ${unit.model} W=${unit.w} L=${unit.l}
Xcfilt_2 mirror_gate vss ${unit.model} W=${unit.w} L=${unit.l}

* replica that precharges the filter while fast is high
Xreplica_tail replica_source vbk vdd vdd ${replica_tail.model} W=${replica_tail.wtotal} L=${replica_tail.l} nf=${replica_tail.nf}
+ ad='int((${replica_tail.nf}+1)/2)*${replica_tail.w}*0.29' as='int((${replica_tail.nf}+2)/2)*${replica_tail.w}*0.29'
+ pd='2*int((${replica_tail.nf}+1)/2)*(${replica_tail.w}+0.29)' ps='2*int((${replica_tail.nf}+2)/2)*(${replica_tail.w}+0.29)'
Xreplica_pair replica vref_out replica_source vdd ${replica_pair.model} W=${replica_pair.wtotal} L=${replica_pair.l} nf=${replica_pair.nf}
+ ad='int((${replica_pair.nf}+1)/2)*${replica_pair.w}*0.29' as='int((${replica_pair.nf}+2)/2)*${replica_pair.w}*0.29'
+ pd='2*int((${replica_pair.nf}+1)/2)*(${replica_pair.w}+0.29)' ps='2*int((${replica_pair.nf}+2)/2)*(${replica_pair.w}+0.29)'
Xreplica_diode replica replica vss vss ${replica_diode.model} W=${replica_diode.wtotal} L=${replica_diode.l} nf=${replica_diode.nf}
+ ad='int((${replica_diode.nf}+1)/2)*${replica_diode.w}*0.29' as='int((${replica_diode.nf}+2)/2)*${replica_diode.w}*0.29'
+ pd='2*int((${replica_diode.nf}+1)/2)*(${replica_diode.w}+0.29)' ps='2*int((${replica_diode.nf}+2)/2)*(${replica_diode.w}+0.29)'
Xprecharge mirror_gate fast replica vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'
Xbypass mirror_gate fast diode vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'

* lift at the rising edge of fast, so the replica settles onto the diode voltage from above
Xnor_lift_na lift fastb vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnor_lift_nb lift late_b vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
+ ad='int((${logic_n.nf}+1)/2)*${logic_n.w}*0.29' as='int((${logic_n.nf}+2)/2)*${logic_n.w}*0.29'
+ pd='2*int((${logic_n.nf}+1)/2)*(${logic_n.w}+0.29)' ps='2*int((${logic_n.nf}+2)/2)*(${logic_n.w}+0.29)'
Xnor_lift_pa nor_lift_x fastb vdd vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xnor_lift_pb lift late_b nor_lift_x vdd ${logic_p.model} W=${logic_p.wtotal} L=${logic_p.l} nf=${logic_p.nf}
+ ad='int((${logic_p.nf}+1)/2)*${logic_p.w}*0.29' as='int((${logic_p.nf}+2)/2)*${logic_p.w}*0.29'
+ pd='2*int((${logic_p.nf}+1)/2)*(${logic_p.w}+0.29)' ps='2*int((${logic_p.nf}+2)/2)*(${logic_p.w}+0.29)'
Xlift vdd lift replica vss ${switch_n.model} W=${switch_n.wtotal} L=${switch_n.l} nf=${switch_n.nf}
+ ad='int((${switch_n.nf}+1)/2)*${switch_n.w}*0.29' as='int((${switch_n.nf}+2)/2)*${switch_n.w}*0.29'
+ pd='2*int((${switch_n.nf}+1)/2)*(${switch_n.w}+0.29)' ps='2*int((${switch_n.nf}+2)/2)*(${switch_n.w}+0.29)'

.ends csa_feedback
