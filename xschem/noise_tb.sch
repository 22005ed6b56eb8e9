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
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 14.000n \{vdd\} 14.100n 0 20.100n 0 20.200n \{vdd\} 32.100n \{vdd\} 32.200n 0 38.200n 0 38.300n \{vdd\} 50.200n \{vdd\} 50.300n 0 56.300n 0 56.400n \{vdd\} 68.300n \{vdd\} 68.400n 0 74.400n 0 74.500n \{vdd\} 86.400n \{vdd\} 86.500n 0 92.500n 0 92.600n \{vdd\} 104.500n \{vdd\} 104.600n 0 110.600n 0 110.700n \{vdd\} 122.600n \{vdd\} 122.700n 0 128.700n 0 128.800n \{vdd\} 140.700n \{vdd\} 140.800n 0 146.800n 0 146.900n \{vdd\} 158.800n \{vdd\} 158.900n 0 164.900n 0 165.000n \{vdd\} 176.900n \{vdd\} 177.000n 0 183.000n 0 183.100n \{vdd\} 195.000n \{vdd\} 195.100n 0 201.100n 0 201.200n \{vdd\} 213.100n \{vdd\} 213.200n 0 219.200n 0 219.300n \{vdd\} 231.200n \{vdd\} 231.300n 0 237.300n 0 237.400n \{vdd\} 249.300n \{vdd\} 249.400n 0 255.400n 0 255.500n \{vdd\} 267.400n \{vdd\} 267.500n 0 273.500n 0 273.600n \{vdd\} 285.500n \{vdd\} 285.600n 0 291.600n 0 291.700n \{vdd\} 303.600n \{vdd\} 303.700n 0 309.700n 0 309.800n \{vdd\} 321.700n \{vdd\} 321.800n 0 327.800n 0 327.900n \{vdd\} 339.800n \{vdd\} 339.900n 0 345.900n 0 346.000n \{vdd\} 357.900n \{vdd\} 358.000n 0 364.000n 0 364.100n \{vdd\} 376.000n \{vdd\} 376.100n 0 382.100n 0 382.200n \{vdd\} 394.100n \{vdd\} 394.200n 0 400.200n 0 400.300n \{vdd\} 412.200n \{vdd\} 412.300n 0 418.300n 0 418.400n \{vdd\} 430.300n \{vdd\} 430.400n 0 436.400n 0 436.500n \{vdd\} 448.400n \{vdd\} 448.500n 0 454.500n 0 454.600n \{vdd\} 466.500n \{vdd\} 466.600n 0 472.600n 0 472.700n \{vdd\} 484.600n \{vdd\} 484.700n 0 490.700n 0 490.800n \{vdd\} 502.700n \{vdd\} 502.800n 0 508.800n 0 508.900n \{vdd\} 520.800n \{vdd\} 520.900n 0 526.900n 0 527.000n \{vdd\} 538.900n \{vdd\} 539.000n 0 545.000n 0 545.100n \{vdd\} 557.000n \{vdd\} 557.100n 0 563.100n 0 563.200n \{vdd\} 575.100n \{vdd\} 575.200n 0 581.200n 0 581.300n \{vdd\} 593.200n \{vdd\} 593.300n 0 599.300n 0 599.400n \{vdd\} 611.300n \{vdd\} 611.400n 0 617.400n 0 617.500n \{vdd\} 629.400n \{vdd\} 629.500n 0 635.500n 0 635.600n \{vdd\} 647.500n \{vdd\} 647.600n 0 653.600n 0 653.700n \{vdd\} 665.600n \{vdd\} 665.700n 0 671.700n 0 671.800n \{vdd\} 683.700n \{vdd\} 683.800n 0 689.800n 0 689.900n \{vdd\} 701.800n \{vdd\} 701.900n 0 707.900n 0 708.000n \{vdd\} 719.900n \{vdd\} 720.000n 0 726.000n 0 726.100n \{vdd\} 738.000n \{vdd\} 738.100n 0 744.100n 0 744.200n \{vdd\} 756.100n \{vdd\} 756.200n 0 762.200n 0 762.300n \{vdd\} 774.200n \{vdd\} 774.300n 0 780.300n 0 780.400n \{vdd\} 792.300n \{vdd\} 792.400n 0 798.400n 0 798.500n \{vdd\} 810.400n \{vdd\} 810.500n 0 816.500n 0 816.600n \{vdd\} 828.500n \{vdd\} 828.600n 0 834.600n 0 834.700n \{vdd\} 846.600n \{vdd\} 846.700n 0 852.700n 0 852.800n \{vdd\} 864.700n \{vdd\} 864.800n 0 870.800n 0 870.900n \{vdd\} 882.800n \{vdd\} 882.900n 0 888.900n 0 889.000n \{vdd\} 900.900n \{vdd\} 901.000n 0 907.000n 0 907.100n \{vdd\} 919.000n \{vdd\} 919.100n 0 925.100n 0 925.200n \{vdd\} 937.100n \{vdd\} 937.200n 0 943.200n 0 943.300n \{vdd\} 955.200n \{vdd\} 955.300n 0 961.300n 0 961.400n \{vdd\} 973.300n \{vdd\} 973.400n 0 979.400n 0 979.500n \{vdd\} 991.400n \{vdd\} 991.500n 0 997.500n 0 997.600n \{vdd\} 1009.500n \{vdd\} 1009.600n 0 1015.600n 0 1015.700n \{vdd\} 1027.600n \{vdd\} 1027.700n 0 1033.700n 0 1033.800n \{vdd\} 1045.700n \{vdd\} 1045.800n 0 1051.800n 0 1051.900n \{vdd\} 1063.800n \{vdd\} 1063.900n 0 1069.900n 0 1070.000n \{vdd\} 1081.900n \{vdd\} 1082.000n 0 1088.000n 0 1088.100n \{vdd\} 1100.000n \{vdd\} 1100.100n 0 1106.100n 0 1106.200n \{vdd\} 1118.100n \{vdd\} 1118.200n 0 1124.200n 0 1124.300n \{vdd\} 1136.200n \{vdd\} 1136.300n 0 1142.300n 0 1142.400n \{vdd\} 1154.300n \{vdd\} 1154.400n 0 1160.400n 0 1160.500n \{vdd\} 1172.400n \{vdd\} 1172.500n 0 1178.500n 0 1178.600n \{vdd\} 1190.500n \{vdd\} 1190.600n 0 1196.600n 0 1196.700n \{vdd\} 1208.600n \{vdd\} 1208.700n 0 1214.700n 0 1214.800n \{vdd\} 1226.700n \{vdd\} 1226.800n 0 1232.800n 0 1232.900n \{vdd\} 1244.800n \{vdd\} 1244.900n 0 1250.900n 0 1251.000n \{vdd\} 1262.900n \{vdd\} 1263.000n 0 1269.000n 0 1269.100n \{vdd\} 1281.000n \{vdd\} 1281.100n 0 1287.100n 0 1287.200n \{vdd\} 1299.100n \{vdd\} 1299.200n 0 1305.200n 0 1305.300n \{vdd\} 1317.200n \{vdd\} 1317.300n 0 1323.300n 0 1323.400n \{vdd\} 1335.300n \{vdd\} 1335.400n 0 1341.400n 0 1341.500n \{vdd\} 1353.400n \{vdd\} 1353.500n 0 1359.500n 0 1359.600n \{vdd\} 1371.500n \{vdd\} 1371.600n 0 1377.600n 0 1377.700n \{vdd\} 1389.600n \{vdd\} 1389.700n 0 1395.700n 0 1395.800n \{vdd\} 1407.700n \{vdd\} 1407.800n 0 1413.800n 0 1413.900n \{vdd\} 1425.800n \{vdd\} 1425.900n 0 1431.900n 0 1432.000n \{vdd\} 1443.900n \{vdd\} 1444.000n 0 1450.000n 0 1450.100n \{vdd\} 1462.000n \{vdd\} 1462.100n 0 1468.100n 0 1468.200n \{vdd\} 1480.100n \{vdd\} 1480.200n 0 1486.200n 0 1486.300n \{vdd\} 1498.200n \{vdd\} 1498.300n 0 1504.300n 0 1504.400n \{vdd\} 1516.300n \{vdd\} 1516.400n 0 1522.400n 0 1522.500n \{vdd\} 1534.400n \{vdd\} 1534.500n 0 1540.500n 0 1540.600n \{vdd\} 1552.500n \{vdd\} 1552.600n 0 1558.600n 0 1558.700n \{vdd\} 1570.600n \{vdd\} 1570.700n 0 1576.700n 0 1576.800n \{vdd\} 1588.700n \{vdd\} 1588.800n 0 1594.800n 0 1594.900n \{vdd\} 1606.800n \{vdd\} 1606.900n 0 1612.900n 0 1613.000n \{vdd\} 1624.900n \{vdd\} 1625.000n 0 1631.000n 0 1631.100n \{vdd\} 1643.000n \{vdd\} 1643.100n 0 1649.100n 0 1649.200n \{vdd\} 1661.100n \{vdd\} 1661.200n 0 1667.200n 0 1667.300n \{vdd\} 1679.200n \{vdd\} 1679.300n 0 1685.300n 0 1685.400n \{vdd\} 1697.300n \{vdd\} 1697.400n 0 1703.400n 0 1703.500n \{vdd\} 1715.400n \{vdd\} 1715.500n 0 1721.500n 0 1721.600n \{vdd\} 1733.500n \{vdd\} 1733.600n 0 1739.600n 0 1739.700n \{vdd\} 1751.600n \{vdd\} 1751.700n 0 1757.700n 0 1757.800n \{vdd\} 1769.700n \{vdd\} 1769.800n 0 1775.800n 0 1775.900n \{vdd\} 1787.800n \{vdd\} 1787.900n 0 1793.900n 0 1794.000n \{vdd\} 1805.900n \{vdd\} 1806.000n 0 1812.000n 0 1812.100n \{vdd\} 1824.000n \{vdd\} 1824.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 15.000n \{vdd\} 15.100n 0 29.100n 0 29.200n \{vdd\} 33.100n \{vdd\} 33.200n 0 47.200n 0 47.300n \{vdd\} 51.200n \{vdd\} 51.300n 0 65.300n 0 65.400n \{vdd\} 69.300n \{vdd\} 69.400n 0 83.400n 0 83.500n \{vdd\} 87.400n \{vdd\} 87.500n 0 101.500n 0 101.600n \{vdd\} 105.500n \{vdd\} 105.600n 0 119.600n 0 119.700n \{vdd\} 123.600n \{vdd\} 123.700n 0 137.700n 0 137.800n \{vdd\} 141.700n \{vdd\} 141.800n 0 155.800n 0 155.900n \{vdd\} 159.800n \{vdd\} 159.900n 0 173.900n 0 174.000n \{vdd\} 177.900n \{vdd\} 178.000n 0 192.000n 0 192.100n \{vdd\} 196.000n \{vdd\} 196.100n 0 210.100n 0 210.200n \{vdd\} 214.100n \{vdd\} 214.200n 0 228.200n 0 228.300n \{vdd\} 232.200n \{vdd\} 232.300n 0 246.300n 0 246.400n \{vdd\} 250.300n \{vdd\} 250.400n 0 264.400n 0 264.500n \{vdd\} 268.400n \{vdd\} 268.500n 0 282.500n 0 282.600n \{vdd\} 286.500n \{vdd\} 286.600n 0 300.600n 0 300.700n \{vdd\} 304.600n \{vdd\} 304.700n 0 318.700n 0 318.800n \{vdd\} 322.700n \{vdd\} 322.800n 0 336.800n 0 336.900n \{vdd\} 340.800n \{vdd\} 340.900n 0 354.900n 0 355.000n \{vdd\} 358.900n \{vdd\} 359.000n 0 373.000n 0 373.100n \{vdd\} 377.000n \{vdd\} 377.100n 0 391.100n 0 391.200n \{vdd\} 395.100n \{vdd\} 395.200n 0 409.200n 0 409.300n \{vdd\} 413.200n \{vdd\} 413.300n 0 427.300n 0 427.400n \{vdd\} 431.300n \{vdd\} 431.400n 0 445.400n 0 445.500n \{vdd\} 449.400n \{vdd\} 449.500n 0 463.500n 0 463.600n \{vdd\} 467.500n \{vdd\} 467.600n 0 481.600n 0 481.700n \{vdd\} 485.600n \{vdd\} 485.700n 0 499.700n 0 499.800n \{vdd\} 503.700n \{vdd\} 503.800n 0 517.800n 0 517.900n \{vdd\} 521.800n \{vdd\} 521.900n 0 535.900n 0 536.000n \{vdd\} 539.900n \{vdd\} 540.000n 0 554.000n 0 554.100n \{vdd\} 558.000n \{vdd\} 558.100n 0 572.100n 0 572.200n \{vdd\} 576.100n \{vdd\} 576.200n 0 590.200n 0 590.300n \{vdd\} 594.200n \{vdd\} 594.300n 0 608.300n 0 608.400n \{vdd\} 612.300n \{vdd\} 612.400n 0 626.400n 0 626.500n \{vdd\} 630.400n \{vdd\} 630.500n 0 644.500n 0 644.600n \{vdd\} 648.500n \{vdd\} 648.600n 0 662.600n 0 662.700n \{vdd\} 666.600n \{vdd\} 666.700n 0 680.700n 0 680.800n \{vdd\} 684.700n \{vdd\} 684.800n 0 698.800n 0 698.900n \{vdd\} 702.800n \{vdd\} 702.900n 0 716.900n 0 717.000n \{vdd\} 720.900n \{vdd\} 721.000n 0 735.000n 0 735.100n \{vdd\} 739.000n \{vdd\} 739.100n 0 753.100n 0 753.200n \{vdd\} 757.100n \{vdd\} 757.200n 0 771.200n 0 771.300n \{vdd\} 775.200n \{vdd\} 775.300n 0 789.300n 0 789.400n \{vdd\} 793.300n \{vdd\} 793.400n 0 807.400n 0 807.500n \{vdd\} 811.400n \{vdd\} 811.500n 0 825.500n 0 825.600n \{vdd\} 829.500n \{vdd\} 829.600n 0 843.600n 0 843.700n \{vdd\} 847.600n \{vdd\} 847.700n 0 861.700n 0 861.800n \{vdd\} 865.700n \{vdd\} 865.800n 0 879.800n 0 879.900n \{vdd\} 883.800n \{vdd\} 883.900n 0 897.900n 0 898.000n \{vdd\} 901.900n \{vdd\} 902.000n 0 916.000n 0 916.100n \{vdd\} 920.000n \{vdd\} 920.100n 0 934.100n 0 934.200n \{vdd\} 938.100n \{vdd\} 938.200n 0 952.200n 0 952.300n \{vdd\} 956.200n \{vdd\} 956.300n 0 970.300n 0 970.400n \{vdd\} 974.300n \{vdd\} 974.400n 0 988.400n 0 988.500n \{vdd\} 992.400n \{vdd\} 992.500n 0 1006.500n 0 1006.600n \{vdd\} 1010.500n \{vdd\} 1010.600n 0 1024.600n 0 1024.700n \{vdd\} 1028.600n \{vdd\} 1028.700n 0 1042.700n 0 1042.800n \{vdd\} 1046.700n \{vdd\} 1046.800n 0 1060.800n 0 1060.900n \{vdd\} 1064.800n \{vdd\} 1064.900n 0 1078.900n 0 1079.000n \{vdd\} 1082.900n \{vdd\} 1083.000n 0 1097.000n 0 1097.100n \{vdd\} 1101.000n \{vdd\} 1101.100n 0 1115.100n 0 1115.200n \{vdd\} 1119.100n \{vdd\} 1119.200n 0 1133.200n 0 1133.300n \{vdd\} 1137.200n \{vdd\} 1137.300n 0 1151.300n 0 1151.400n \{vdd\} 1155.300n \{vdd\} 1155.400n 0 1169.400n 0 1169.500n \{vdd\} 1173.400n \{vdd\} 1173.500n 0 1187.500n 0 1187.600n \{vdd\} 1191.500n \{vdd\} 1191.600n 0 1205.600n 0 1205.700n \{vdd\} 1209.600n \{vdd\} 1209.700n 0 1223.700n 0 1223.800n \{vdd\} 1227.700n \{vdd\} 1227.800n 0 1241.800n 0 1241.900n \{vdd\} 1245.800n \{vdd\} 1245.900n 0 1259.900n 0 1260.000n \{vdd\} 1263.900n \{vdd\} 1264.000n 0 1278.000n 0 1278.100n \{vdd\} 1282.000n \{vdd\} 1282.100n 0 1296.100n 0 1296.200n \{vdd\} 1300.100n \{vdd\} 1300.200n 0 1314.200n 0 1314.300n \{vdd\} 1318.200n \{vdd\} 1318.300n 0 1332.300n 0 1332.400n \{vdd\} 1336.300n \{vdd\} 1336.400n 0 1350.400n 0 1350.500n \{vdd\} 1354.400n \{vdd\} 1354.500n 0 1368.500n 0 1368.600n \{vdd\} 1372.500n \{vdd\} 1372.600n 0 1386.600n 0 1386.700n \{vdd\} 1390.600n \{vdd\} 1390.700n 0 1404.700n 0 1404.800n \{vdd\} 1408.700n \{vdd\} 1408.800n 0 1422.800n 0 1422.900n \{vdd\} 1426.800n \{vdd\} 1426.900n 0 1440.900n 0 1441.000n \{vdd\} 1444.900n \{vdd\} 1445.000n 0 1459.000n 0 1459.100n \{vdd\} 1463.000n \{vdd\} 1463.100n 0 1477.100n 0 1477.200n \{vdd\} 1481.100n \{vdd\} 1481.200n 0 1495.200n 0 1495.300n \{vdd\} 1499.200n \{vdd\} 1499.300n 0 1513.300n 0 1513.400n \{vdd\} 1517.300n \{vdd\} 1517.400n 0 1531.400n 0 1531.500n \{vdd\} 1535.400n \{vdd\} 1535.500n 0 1549.500n 0 1549.600n \{vdd\} 1553.500n \{vdd\} 1553.600n 0 1567.600n 0 1567.700n \{vdd\} 1571.600n \{vdd\} 1571.700n 0 1585.700n 0 1585.800n \{vdd\} 1589.700n \{vdd\} 1589.800n 0 1603.800n 0 1603.900n \{vdd\} 1607.800n \{vdd\} 1607.900n 0 1621.900n 0 1622.000n \{vdd\} 1625.900n \{vdd\} 1626.000n 0 1640.000n 0 1640.100n \{vdd\} 1644.000n \{vdd\} 1644.100n 0 1658.100n 0 1658.200n \{vdd\} 1662.100n \{vdd\} 1662.200n 0 1676.200n 0 1676.300n \{vdd\} 1680.200n \{vdd\} 1680.300n 0 1694.300n 0 1694.400n \{vdd\} 1698.300n \{vdd\} 1698.400n 0 1712.400n 0 1712.500n \{vdd\} 1716.400n \{vdd\} 1716.500n 0 1730.500n 0 1730.600n \{vdd\} 1734.500n \{vdd\} 1734.600n 0 1748.600n 0 1748.700n \{vdd\} 1752.600n \{vdd\} 1752.700n 0 1766.700n 0 1766.800n \{vdd\} 1770.700n \{vdd\} 1770.800n 0 1784.800n 0 1784.900n \{vdd\} 1788.800n \{vdd\} 1788.900n 0 1802.900n 0 1803.000n \{vdd\} 1806.900n \{vdd\} 1807.000n 0 1821.000n 0 1821.100n \{vdd\} 1825.000n \{vdd\} 1825.100n 0)" savecurrent=false}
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
tran 100p 1825.600n
wrdata noise_wave.txt v(x1.mp) v(x1.mn) v(outp) v(outn)
.endc"}
