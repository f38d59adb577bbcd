# Fake ngspice that ends the deck without writing the op file
echo "readoutsizer: done"
exit 0
