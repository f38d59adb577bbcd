# Fake ngspice that reports an unknown subcircuit and exits 0
echo "Circuit: * resistance of sky130_fd_pr__res_high_po_0p35"
echo "Error: unknown subckt: x1 r1 0 sub sky130_fd_pr__res_high_po_0p35 l=1"
echo "readoutsizer: done"
exit 0
