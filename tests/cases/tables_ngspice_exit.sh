# Fake ngspice that stops with exit status 1 before any sweep
echo "Circuit: * gm/ID sweep"
echo "fake ngspice: giving up with exit status 1"
exit 1
