demo bench for the template tests
.include demo.spice
Ibias vdd g ${bias.ibn}
Xdemo d g vdd vss demo
.end
