# Fake ngspice that writes an nfet sweep of three points and exits 0
echo "readoutsizer: sweep nfet_01v8_lvt"
cat > nfet_01v8_lvt_grid.txt <<'ROWS'
 v-sweep v(gn) v(din) v(bn) id gm gds gmbs cgg cgs cgd vth vdsat
 2.5e-02 0.0e+00 2.5e-02 0.0e+00 8.6e-13 2.6e-11 2.0e-11 6.4e-12 7.7e-15 -8.4e-16 -5.8e-16 4.8e-01 3.9e-02
 5.0e-02 0.0e+00 5.0e-02 0.0e+00 1.1e-12 3.4e-11 6.1e-12 8.5e-12 7.7e-15 -1.1e-15 -1.8e-16 4.8e-01 3.9e-02
 7.5e-02 0.0e+00 7.5e-02 0.0e+00 1.2e-12 3.7e-11 2.3e-12 9.2e-12 7.6e-15 -1.2e-15 -8.0e-17 4.8e-01 3.9e-02
ROWS
echo "fake ngspice: wrote three points"
exit 0
