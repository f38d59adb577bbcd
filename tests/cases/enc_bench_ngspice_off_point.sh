# Fake ngspice whose device carries half the current of the table point, and exits 0
echo "device_gm = 1.5598425840e-04"
echo "device_id = 0.9990250828e-05"
echo "series_1k = 2.4861197096e-08"
echo "series_10meg = 5.9159340934e-09"
echo "output_noise = 3.6052955946e-05"
echo "peak                =  1.353306e-03 at=  1.861380e-06"
echo "fake ngspice: done"
exit 0
