# Fake ngspice that stops with exit status 1 before the operating point
echo "Circuit: ENC of one input device through an ideal charge amplifier and CR-RC^2 shaper"
echo "fake ngspice: giving up with exit status 1"
exit 1
