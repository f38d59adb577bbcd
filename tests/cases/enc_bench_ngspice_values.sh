# Fake ngspice that prints the values of a real run at pfet_01v8_lvt L = 1, gm/ID 15.6, 20 uA, tt and exits 0
echo "Circuit: ENC of one input device through an ideal charge amplifier and CR-RC^2 shaper"
echo "device_gm = 3.1196851679e-04"
echo "device_id = 1.9980501656e-05"
echo "series_1k = 2.4861197096e-08"
echo "series_10meg = 5.9159340934e-09"
echo "output_noise = 3.6052955946e-05"
echo "peak                =  1.353306e-03 at=  1.861380e-06"
echo "fake ngspice: done"
exit 0
