# Fake ngspice that prints an error line during the pfet sweep and exits 0
echo "readoutsizer: sweep nfet_01v8_lvt"
echo "readoutsizer: sweep pfet_01v8_lvt"
echo "Error: no such vector onoise_spectrum"
echo "fake ngspice: done"
exit 0
