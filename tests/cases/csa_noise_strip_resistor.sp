* one high-po resistor from the strip to ground, a bench element
Xstrip in 0 0 sky130_fd_pr__res_high_po_0p35 l=1000
