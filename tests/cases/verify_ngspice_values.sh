# Fake ngspice that prints 1e-05 for every vector the deck defines and exits 0
sed -n 's/^let \([a-z0-9_]*\) = .*/\1 = 1.0000000000e-05/p' "$2"
echo "fake ngspice: done"
exit 0
