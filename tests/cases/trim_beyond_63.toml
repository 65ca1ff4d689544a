# Monotonic frequency table, 1 MHz would need code 70, beyond the bank

start_code = 58

freq_hz = [
    1756756.8, 1737967.9, 1719576.7, 1701570.7, 1683937.8, 1666666.7, 1649746.2, 1633165.8,
    1616915.4, 1600985.2, 1585365.9, 1570048.3, 1555023.9, 1540284.4, 1525821.6, 1511627.9,
    1497695.9, 1484018.3, 1470588.2, 1457399.1, 1444444.4, 1431718.1, 1419214.0, 1406926.4,
    1394849.8, 1382978.7, 1371308.0, 1359832.6, 1348547.7, 1337448.6, 1326530.6, 1315789.5,
    1305220.9, 1294820.7, 1284585.0, 1274509.8, 1264591.4, 1254826.3, 1245210.7, 1235741.4,
    1226415.1, 1217228.5, 1208178.4, 1199262.0, 1190476.2, 1181818.2, 1173285.2, 1164874.6,
    1156583.6, 1148409.9, 1140350.9, 1132404.2, 1124567.5, 1116838.5, 1109215.0, 1101694.9,
    1094276.1, 1086956.5, 1079734.2, 1072607.3, 1065573.8, 1058631.9, 1051779.9, 1045016.1,
]
