# Monotonic frequency table, 1 MHz between codes 25 and 26, search starts at 20

start_code = 20

freq_hz = [
    1274594.6, 1260962.6, 1247619.0, 1234555.0, 1221761.7, 1209230.8, 1196954.3, 1184924.6,
    1173134.3, 1161576.4, 1150243.9, 1139130.4, 1128229.7, 1117535.5, 1107042.3, 1096744.2,
    1086635.9, 1076712.3, 1066968.3, 1057399.1, 1048000.0, 1038766.5, 1029694.3, 1020779.2,
    1012017.2, 1003404.3, 994936.7, 986610.9, 978423.2, 970370.4, 962449.0, 954655.9,
    946988.0, 939442.2, 932015.8, 924705.9, 917509.7, 910424.7, 903448.3, 896577.9,
    889811.3, 883146.1, 876579.9, 870110.7, 863736.3, 857454.5, 851263.5, 845161.3,
    839145.9, 833215.5, 827368.4, 821602.8, 815917.0, 810309.3, 804778.2, 799322.0,
    793939.4, 788628.8, 783388.7, 778217.8, 773114.8, 768078.2, 763106.8, 758199.4,
]
