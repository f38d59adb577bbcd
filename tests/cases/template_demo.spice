* demo cell for the template tests
.subckt demo d g vdd vss
Xsink d g vss vss ${sink.model} W=${sink.wtotal} L=${sink.l} nf=${sink.nf}
Xload d d vdd vdd ${load.model} W=${load.wtotal} L=${load.l} nf=${load.nf}
.ends demo
