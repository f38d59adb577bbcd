# Fake ngspice that stops with exit status 1 before the operating point
echo "Circuit: csa_amp operating point at rest"
echo "fake ngspice: giving up with exit status 1"
exit 1
