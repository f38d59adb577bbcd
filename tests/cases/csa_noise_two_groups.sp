* spare chain of three units from the strip to ground, a bench element
Xspare_0 in spare_1 0 sky130_fd_pr__res_high_po_0p35 l=700
Xspare_1 spare_1 spare_2 0 sky130_fd_pr__res_high_po_0p35 l=700
Xspare_2 spare_2 0 0 sky130_fd_pr__res_high_po_0p35 l=700
