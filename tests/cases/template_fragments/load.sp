* load of the demo cell
Xload out out vdd vdd ${load.model} W=${load.wtotal} L=${load.l} nf=${load.nf}
