* demo cell with fields the sizes do not give
.subckt demo d g vdd vss
Xsink d g vss vss ${sink.model} W=${sink.wtotal} L=${sink.l} nf=${sink.nf} ad=${sink.ad}
Xload d d vdd vdd ${load.model} W=${load.wtotal} L=${load.length} nf=${load.nf}
.ends demo
