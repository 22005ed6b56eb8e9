v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/noise_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
C {comparator.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 110 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 480 20 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 20 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -40 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -40 -170 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 80 -200 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 80 -170 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 200 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vinp value="\{vin\}" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l16 sig_type=std_logic lab=NP}
C {devices/vsource.sym} 440 -200 0 0 {name=Vinn value="0" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 14.500n \{vdd\} 14.600n 0 20.600n 0 20.700n \{vdd\} 33.100n \{vdd\} 33.200n 0 39.200n 0 39.300n \{vdd\} 51.700n \{vdd\} 51.800n 0 57.800n 0 57.900n \{vdd\} 70.300n \{vdd\} 70.400n 0 76.400n 0 76.500n \{vdd\} 88.900n \{vdd\} 89.000n 0 95.000n 0 95.100n \{vdd\} 107.500n \{vdd\} 107.600n 0 113.600n 0 113.700n \{vdd\} 126.100n \{vdd\} 126.200n 0 132.200n 0 132.300n \{vdd\} 144.700n \{vdd\} 144.800n 0 150.800n 0 150.900n \{vdd\} 163.300n \{vdd\} 163.400n 0 169.400n 0 169.500n \{vdd\} 181.900n \{vdd\} 182.000n 0 188.000n 0 188.100n \{vdd\} 200.500n \{vdd\} 200.600n 0 206.600n 0 206.700n \{vdd\} 219.100n \{vdd\} 219.200n 0 225.200n 0 225.300n \{vdd\} 237.700n \{vdd\} 237.800n 0 243.800n 0 243.900n \{vdd\} 256.300n \{vdd\} 256.400n 0 262.400n 0 262.500n \{vdd\} 274.900n \{vdd\} 275.000n 0 281.000n 0 281.100n \{vdd\} 293.500n \{vdd\} 293.600n 0 299.600n 0 299.700n \{vdd\} 312.100n \{vdd\} 312.200n 0 318.200n 0 318.300n \{vdd\} 330.700n \{vdd\} 330.800n 0 336.800n 0 336.900n \{vdd\} 349.300n \{vdd\} 349.400n 0 355.400n 0 355.500n \{vdd\} 367.900n \{vdd\} 368.000n 0 374.000n 0 374.100n \{vdd\} 386.500n \{vdd\} 386.600n 0 392.600n 0 392.700n \{vdd\} 405.100n \{vdd\} 405.200n 0 411.200n 0 411.300n \{vdd\} 423.700n \{vdd\} 423.800n 0 429.800n 0 429.900n \{vdd\} 442.300n \{vdd\} 442.400n 0 448.400n 0 448.500n \{vdd\} 460.900n \{vdd\} 461.000n 0 467.000n 0 467.100n \{vdd\} 479.500n \{vdd\} 479.600n 0 485.600n 0 485.700n \{vdd\} 498.100n \{vdd\} 498.200n 0 504.200n 0 504.300n \{vdd\} 516.700n \{vdd\} 516.800n 0 522.800n 0 522.900n \{vdd\} 535.300n \{vdd\} 535.400n 0 541.400n 0 541.500n \{vdd\} 553.900n \{vdd\} 554.000n 0 560.000n 0 560.100n \{vdd\} 572.500n \{vdd\} 572.600n 0 578.600n 0 578.700n \{vdd\} 591.100n \{vdd\} 591.200n 0 597.200n 0 597.300n \{vdd\} 609.700n \{vdd\} 609.800n 0 615.800n 0 615.900n \{vdd\} 628.300n \{vdd\} 628.400n 0 634.400n 0 634.500n \{vdd\} 646.900n \{vdd\} 647.000n 0 653.000n 0 653.100n \{vdd\} 665.500n \{vdd\} 665.600n 0 671.600n 0 671.700n \{vdd\} 684.100n \{vdd\} 684.200n 0 690.200n 0 690.300n \{vdd\} 702.700n \{vdd\} 702.800n 0 708.800n 0 708.900n \{vdd\} 721.300n \{vdd\} 721.400n 0 727.400n 0 727.500n \{vdd\} 739.900n \{vdd\} 740.000n 0 746.000n 0 746.100n \{vdd\} 758.500n \{vdd\} 758.600n 0 764.600n 0 764.700n \{vdd\} 777.100n \{vdd\} 777.200n 0 783.200n 0 783.300n \{vdd\} 795.700n \{vdd\} 795.800n 0 801.800n 0 801.900n \{vdd\} 814.300n \{vdd\} 814.400n 0 820.400n 0 820.500n \{vdd\} 832.900n \{vdd\} 833.000n 0 839.000n 0 839.100n \{vdd\} 851.500n \{vdd\} 851.600n 0 857.600n 0 857.700n \{vdd\} 870.100n \{vdd\} 870.200n 0 876.200n 0 876.300n \{vdd\} 888.700n \{vdd\} 888.800n 0 894.800n 0 894.900n \{vdd\} 907.300n \{vdd\} 907.400n 0 913.400n 0 913.500n \{vdd\} 925.900n \{vdd\} 926.000n 0 932.000n 0 932.100n \{vdd\} 944.500n \{vdd\} 944.600n 0 950.600n 0 950.700n \{vdd\} 963.100n \{vdd\} 963.200n 0 969.200n 0 969.300n \{vdd\} 981.700n \{vdd\} 981.800n 0 987.800n 0 987.900n \{vdd\} 1000.300n \{vdd\} 1000.400n 0 1006.400n 0 1006.500n \{vdd\} 1018.900n \{vdd\} 1019.000n 0 1025.000n 0 1025.100n \{vdd\} 1037.500n \{vdd\} 1037.600n 0 1043.600n 0 1043.700n \{vdd\} 1056.100n \{vdd\} 1056.200n 0 1062.200n 0 1062.300n \{vdd\} 1074.700n \{vdd\} 1074.800n 0 1080.800n 0 1080.900n \{vdd\} 1093.300n \{vdd\} 1093.400n 0 1099.400n 0 1099.500n \{vdd\} 1111.900n \{vdd\} 1112.000n 0 1118.000n 0 1118.100n \{vdd\} 1130.500n \{vdd\} 1130.600n 0 1136.600n 0 1136.700n \{vdd\} 1149.100n \{vdd\} 1149.200n 0 1155.200n 0 1155.300n \{vdd\} 1167.700n \{vdd\} 1167.800n 0 1173.800n 0 1173.900n \{vdd\} 1186.300n \{vdd\} 1186.400n 0 1192.400n 0 1192.500n \{vdd\} 1204.900n \{vdd\} 1205.000n 0 1211.000n 0 1211.100n \{vdd\} 1223.500n \{vdd\} 1223.600n 0 1229.600n 0 1229.700n \{vdd\} 1242.100n \{vdd\} 1242.200n 0 1248.200n 0 1248.300n \{vdd\} 1260.700n \{vdd\} 1260.800n 0 1266.800n 0 1266.900n \{vdd\} 1279.300n \{vdd\} 1279.400n 0 1285.400n 0 1285.500n \{vdd\} 1297.900n \{vdd\} 1298.000n 0 1304.000n 0 1304.100n \{vdd\} 1316.500n \{vdd\} 1316.600n 0 1322.600n 0 1322.700n \{vdd\} 1335.100n \{vdd\} 1335.200n 0 1341.200n 0 1341.300n \{vdd\} 1353.700n \{vdd\} 1353.800n 0 1359.800n 0 1359.900n \{vdd\} 1372.300n \{vdd\} 1372.400n 0 1378.400n 0 1378.500n \{vdd\} 1390.900n \{vdd\} 1391.000n 0 1397.000n 0 1397.100n \{vdd\} 1409.500n \{vdd\} 1409.600n 0 1415.600n 0 1415.700n \{vdd\} 1428.100n \{vdd\} 1428.200n 0 1434.200n 0 1434.300n \{vdd\} 1446.700n \{vdd\} 1446.800n 0 1452.800n 0 1452.900n \{vdd\} 1465.300n \{vdd\} 1465.400n 0 1471.400n 0 1471.500n \{vdd\} 1483.900n \{vdd\} 1484.000n 0 1490.000n 0 1490.100n \{vdd\} 1502.500n \{vdd\} 1502.600n 0 1508.600n 0 1508.700n \{vdd\} 1521.100n \{vdd\} 1521.200n 0 1527.200n 0 1527.300n \{vdd\} 1539.700n \{vdd\} 1539.800n 0 1545.800n 0 1545.900n \{vdd\} 1558.300n \{vdd\} 1558.400n 0 1564.400n 0 1564.500n \{vdd\} 1576.900n \{vdd\} 1577.000n 0 1583.000n 0 1583.100n \{vdd\} 1595.500n \{vdd\} 1595.600n 0 1601.600n 0 1601.700n \{vdd\} 1614.100n \{vdd\} 1614.200n 0 1620.200n 0 1620.300n \{vdd\} 1632.700n \{vdd\} 1632.800n 0 1638.800n 0 1638.900n \{vdd\} 1651.300n \{vdd\} 1651.400n 0 1657.400n 0 1657.500n \{vdd\} 1669.900n \{vdd\} 1670.000n 0 1676.000n 0 1676.100n \{vdd\} 1688.500n \{vdd\} 1688.600n 0 1694.600n 0 1694.700n \{vdd\} 1707.100n \{vdd\} 1707.200n 0 1713.200n 0 1713.300n \{vdd\} 1725.700n \{vdd\} 1725.800n 0 1731.800n 0 1731.900n \{vdd\} 1744.300n \{vdd\} 1744.400n 0 1750.400n 0 1750.500n \{vdd\} 1762.900n \{vdd\} 1763.000n 0 1769.000n 0 1769.100n \{vdd\} 1781.500n \{vdd\} 1781.600n 0 1787.600n 0 1787.700n \{vdd\} 1800.100n \{vdd\} 1800.200n 0 1806.200n 0 1806.300n \{vdd\} 1818.700n \{vdd\} 1818.800n 0 1824.800n 0 1824.900n \{vdd\} 1837.300n \{vdd\} 1837.400n 0 1843.400n 0 1843.500n \{vdd\} 1855.900n \{vdd\} 1856.000n 0 1862.000n 0 1862.100n \{vdd\} 1874.500n \{vdd\} 1874.600n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 15.500n \{vdd\} 15.600n 0 29.600n 0 29.700n \{vdd\} 34.100n \{vdd\} 34.200n 0 48.200n 0 48.300n \{vdd\} 52.700n \{vdd\} 52.800n 0 66.800n 0 66.900n \{vdd\} 71.300n \{vdd\} 71.400n 0 85.400n 0 85.500n \{vdd\} 89.900n \{vdd\} 90.000n 0 104.000n 0 104.100n \{vdd\} 108.500n \{vdd\} 108.600n 0 122.600n 0 122.700n \{vdd\} 127.100n \{vdd\} 127.200n 0 141.200n 0 141.300n \{vdd\} 145.700n \{vdd\} 145.800n 0 159.800n 0 159.900n \{vdd\} 164.300n \{vdd\} 164.400n 0 178.400n 0 178.500n \{vdd\} 182.900n \{vdd\} 183.000n 0 197.000n 0 197.100n \{vdd\} 201.500n \{vdd\} 201.600n 0 215.600n 0 215.700n \{vdd\} 220.100n \{vdd\} 220.200n 0 234.200n 0 234.300n \{vdd\} 238.700n \{vdd\} 238.800n 0 252.800n 0 252.900n \{vdd\} 257.300n \{vdd\} 257.400n 0 271.400n 0 271.500n \{vdd\} 275.900n \{vdd\} 276.000n 0 290.000n 0 290.100n \{vdd\} 294.500n \{vdd\} 294.600n 0 308.600n 0 308.700n \{vdd\} 313.100n \{vdd\} 313.200n 0 327.200n 0 327.300n \{vdd\} 331.700n \{vdd\} 331.800n 0 345.800n 0 345.900n \{vdd\} 350.300n \{vdd\} 350.400n 0 364.400n 0 364.500n \{vdd\} 368.900n \{vdd\} 369.000n 0 383.000n 0 383.100n \{vdd\} 387.500n \{vdd\} 387.600n 0 401.600n 0 401.700n \{vdd\} 406.100n \{vdd\} 406.200n 0 420.200n 0 420.300n \{vdd\} 424.700n \{vdd\} 424.800n 0 438.800n 0 438.900n \{vdd\} 443.300n \{vdd\} 443.400n 0 457.400n 0 457.500n \{vdd\} 461.900n \{vdd\} 462.000n 0 476.000n 0 476.100n \{vdd\} 480.500n \{vdd\} 480.600n 0 494.600n 0 494.700n \{vdd\} 499.100n \{vdd\} 499.200n 0 513.200n 0 513.300n \{vdd\} 517.700n \{vdd\} 517.800n 0 531.800n 0 531.900n \{vdd\} 536.300n \{vdd\} 536.400n 0 550.400n 0 550.500n \{vdd\} 554.900n \{vdd\} 555.000n 0 569.000n 0 569.100n \{vdd\} 573.500n \{vdd\} 573.600n 0 587.600n 0 587.700n \{vdd\} 592.100n \{vdd\} 592.200n 0 606.200n 0 606.300n \{vdd\} 610.700n \{vdd\} 610.800n 0 624.800n 0 624.900n \{vdd\} 629.300n \{vdd\} 629.400n 0 643.400n 0 643.500n \{vdd\} 647.900n \{vdd\} 648.000n 0 662.000n 0 662.100n \{vdd\} 666.500n \{vdd\} 666.600n 0 680.600n 0 680.700n \{vdd\} 685.100n \{vdd\} 685.200n 0 699.200n 0 699.300n \{vdd\} 703.700n \{vdd\} 703.800n 0 717.800n 0 717.900n \{vdd\} 722.300n \{vdd\} 722.400n 0 736.400n 0 736.500n \{vdd\} 740.900n \{vdd\} 741.000n 0 755.000n 0 755.100n \{vdd\} 759.500n \{vdd\} 759.600n 0 773.600n 0 773.700n \{vdd\} 778.100n \{vdd\} 778.200n 0 792.200n 0 792.300n \{vdd\} 796.700n \{vdd\} 796.800n 0 810.800n 0 810.900n \{vdd\} 815.300n \{vdd\} 815.400n 0 829.400n 0 829.500n \{vdd\} 833.900n \{vdd\} 834.000n 0 848.000n 0 848.100n \{vdd\} 852.500n \{vdd\} 852.600n 0 866.600n 0 866.700n \{vdd\} 871.100n \{vdd\} 871.200n 0 885.200n 0 885.300n \{vdd\} 889.700n \{vdd\} 889.800n 0 903.800n 0 903.900n \{vdd\} 908.300n \{vdd\} 908.400n 0 922.400n 0 922.500n \{vdd\} 926.900n \{vdd\} 927.000n 0 941.000n 0 941.100n \{vdd\} 945.500n \{vdd\} 945.600n 0 959.600n 0 959.700n \{vdd\} 964.100n \{vdd\} 964.200n 0 978.200n 0 978.300n \{vdd\} 982.700n \{vdd\} 982.800n 0 996.800n 0 996.900n \{vdd\} 1001.300n \{vdd\} 1001.400n 0 1015.400n 0 1015.500n \{vdd\} 1019.900n \{vdd\} 1020.000n 0 1034.000n 0 1034.100n \{vdd\} 1038.500n \{vdd\} 1038.600n 0 1052.600n 0 1052.700n \{vdd\} 1057.100n \{vdd\} 1057.200n 0 1071.200n 0 1071.300n \{vdd\} 1075.700n \{vdd\} 1075.800n 0 1089.800n 0 1089.900n \{vdd\} 1094.300n \{vdd\} 1094.400n 0 1108.400n 0 1108.500n \{vdd\} 1112.900n \{vdd\} 1113.000n 0 1127.000n 0 1127.100n \{vdd\} 1131.500n \{vdd\} 1131.600n 0 1145.600n 0 1145.700n \{vdd\} 1150.100n \{vdd\} 1150.200n 0 1164.200n 0 1164.300n \{vdd\} 1168.700n \{vdd\} 1168.800n 0 1182.800n 0 1182.900n \{vdd\} 1187.300n \{vdd\} 1187.400n 0 1201.400n 0 1201.500n \{vdd\} 1205.900n \{vdd\} 1206.000n 0 1220.000n 0 1220.100n \{vdd\} 1224.500n \{vdd\} 1224.600n 0 1238.600n 0 1238.700n \{vdd\} 1243.100n \{vdd\} 1243.200n 0 1257.200n 0 1257.300n \{vdd\} 1261.700n \{vdd\} 1261.800n 0 1275.800n 0 1275.900n \{vdd\} 1280.300n \{vdd\} 1280.400n 0 1294.400n 0 1294.500n \{vdd\} 1298.900n \{vdd\} 1299.000n 0 1313.000n 0 1313.100n \{vdd\} 1317.500n \{vdd\} 1317.600n 0 1331.600n 0 1331.700n \{vdd\} 1336.100n \{vdd\} 1336.200n 0 1350.200n 0 1350.300n \{vdd\} 1354.700n \{vdd\} 1354.800n 0 1368.800n 0 1368.900n \{vdd\} 1373.300n \{vdd\} 1373.400n 0 1387.400n 0 1387.500n \{vdd\} 1391.900n \{vdd\} 1392.000n 0 1406.000n 0 1406.100n \{vdd\} 1410.500n \{vdd\} 1410.600n 0 1424.600n 0 1424.700n \{vdd\} 1429.100n \{vdd\} 1429.200n 0 1443.200n 0 1443.300n \{vdd\} 1447.700n \{vdd\} 1447.800n 0 1461.800n 0 1461.900n \{vdd\} 1466.300n \{vdd\} 1466.400n 0 1480.400n 0 1480.500n \{vdd\} 1484.900n \{vdd\} 1485.000n 0 1499.000n 0 1499.100n \{vdd\} 1503.500n \{vdd\} 1503.600n 0 1517.600n 0 1517.700n \{vdd\} 1522.100n \{vdd\} 1522.200n 0 1536.200n 0 1536.300n \{vdd\} 1540.700n \{vdd\} 1540.800n 0 1554.800n 0 1554.900n \{vdd\} 1559.300n \{vdd\} 1559.400n 0 1573.400n 0 1573.500n \{vdd\} 1577.900n \{vdd\} 1578.000n 0 1592.000n 0 1592.100n \{vdd\} 1596.500n \{vdd\} 1596.600n 0 1610.600n 0 1610.700n \{vdd\} 1615.100n \{vdd\} 1615.200n 0 1629.200n 0 1629.300n \{vdd\} 1633.700n \{vdd\} 1633.800n 0 1647.800n 0 1647.900n \{vdd\} 1652.300n \{vdd\} 1652.400n 0 1666.400n 0 1666.500n \{vdd\} 1670.900n \{vdd\} 1671.000n 0 1685.000n 0 1685.100n \{vdd\} 1689.500n \{vdd\} 1689.600n 0 1703.600n 0 1703.700n \{vdd\} 1708.100n \{vdd\} 1708.200n 0 1722.200n 0 1722.300n \{vdd\} 1726.700n \{vdd\} 1726.800n 0 1740.800n 0 1740.900n \{vdd\} 1745.300n \{vdd\} 1745.400n 0 1759.400n 0 1759.500n \{vdd\} 1763.900n \{vdd\} 1764.000n 0 1778.000n 0 1778.100n \{vdd\} 1782.500n \{vdd\} 1782.600n 0 1796.600n 0 1796.700n \{vdd\} 1801.100n \{vdd\} 1801.200n 0 1815.200n 0 1815.300n \{vdd\} 1819.700n \{vdd\} 1819.800n 0 1833.800n 0 1833.900n \{vdd\} 1838.300n \{vdd\} 1838.400n 0 1852.400n 0 1852.500n \{vdd\} 1856.900n \{vdd\} 1857.000n 0 1871.000n 0 1871.100n \{vdd\} 1875.500n \{vdd\} 1875.600n 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".include noise_sources.spice
Blatch x1.MN x1.MP I = v(NL) * v(x1.STP) / v(VDD)

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(x1.mp) v(x1.mn) v(outp) v(outn)
tran 100p 1876.100n
wrdata noise_wave.txt v(x1.mp) v(x1.mn) v(outp) v(outn)
.endc"}
