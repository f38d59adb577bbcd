# Fake ngspice that prints every vector but casc_mir_gm and exits 0
sed -n 's/^let \([a-z0-9_]*\) = .*/\1 = 1.0000000000e-05/p' "$2" | grep -v '^casc_mir_gm '
echo "fake ngspice: done"
exit 0
