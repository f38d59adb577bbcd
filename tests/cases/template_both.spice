* demo cell with its feedback unit
.subckt demo_feedback in out g vdd vss
Xsink out g vss vss ${sink.model} W=${sink.wtotal} L=${sink.l} nf=${sink.nf}
Xswitch in g out vss ${switch.model} W=${switch.wtotal} L=${switch.l} nf=${switch.nf}
Xunit in out ${unit.model} W=${unit.w} L=${unit.l}
.ends demo_feedback
