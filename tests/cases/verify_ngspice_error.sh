# Fake ngspice that prints every vector, then an error line naming casc_out, and exits 0
sed -n 's/^let \([a-z0-9_]*\) = .*/\1 = 1.0000000000e-05/p' "$2"
echo "Error: no such parameter nosuch of @m.xdut.xcasc_out.msky130_fd_pr__nfet_01v8_lvt"
echo "fake ngspice: done"
exit 0
