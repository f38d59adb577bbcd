# Fake ngspice that stops with exit status 1 before the op point
echo "Circuit: * resistance of sky130_fd_pr__res_high_po_0p35"
echo "fake ngspice: giving up with exit status 1"
exit 1
