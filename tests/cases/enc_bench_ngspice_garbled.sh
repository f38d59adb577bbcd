# Fake ngspice that prints a peak that is not a number and exits 0
echo "device_gm = 3.1196851679e-04"
echo "device_id = 1.9980501656e-05"
echo "series_1k = 2.4861197096e-08"
echo "series_10meg = 5.9159340934e-09"
echo "output_noise = 3.6052955946e-05"
echo "peak                =  nan at=  1.861380e-06"
echo "fake ngspice: done"
exit 0
