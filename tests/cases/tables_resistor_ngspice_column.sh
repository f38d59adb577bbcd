# Fake ngspice whose op file lacks the current of the 200 um resistor
cat > sky130_fd_pr__res_high_po_0p35.txt <<'ROWS'
 sub v(r1) i(v1) v(r2) i(v2) v(r3) i(v3) v(r4) i(v4) v(r5) i(v5) v(r6) i(v6) v(r7) i(v7) v(r8)
 0.0e+00 1.0e-01 -5.0e-05 1.0e-01 -3.3333333333333e-05 1.0e-01 -1.6666666666667e-05 1.0e-01 -9.0909090909091e-06 1.0e-01 -4.7619047619048e-06 1.0e-01 -1.9607843137255e-06 1.0e-01 -9.9009900990099e-07 1.0e-01
ROWS
echo "readoutsizer: done"
exit 0
