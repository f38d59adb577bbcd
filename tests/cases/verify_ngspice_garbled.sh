# Fake ngspice that prints nan for the ID of load_out and exits 0
sed -n 's/^let \([a-z0-9_]*\) = .*/\1 = 1.0000000000e-05/p' "$2" | sed 's/^load_out_id = .*/load_out_id = nan/'
echo "fake ngspice: done"
exit 0
