* The OTAs' tail bias comes from a diode-connected copy of the OTA's tail at the tail's current.
Ibias_ota vdd bias_vbo ${bias.tail_current}
Xbias_ota bias_vbo bias_vbo 0 0 ${ota_tail.model} W=${ota_tail.wtotal} L=${ota_tail.l} nf=${ota_tail.nf}
