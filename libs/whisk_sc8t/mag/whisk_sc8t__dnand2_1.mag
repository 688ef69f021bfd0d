magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 3928 1852
rect -1298 -999 3966 1842
rect -1260 -1308 3928 -999
<< nwell >>
rect -38 261 2706 582
<< pwell >>
rect 0 -17 2668 193
<< scnmos >>
rect 80 47 110 151
rect 270 47 670 177
rect 830 73 860 177
rect 902 73 932 177
rect 974 73 1004 177
rect 1046 73 1076 177
rect 1118 73 1148 177
rect 1190 73 1220 177
rect 1276 73 1306 177
rect 1362 73 1392 177
rect 1448 73 1478 177
rect 1534 73 1564 177
rect 1620 73 1650 177
rect 1692 73 1722 177
rect 1764 73 1794 177
rect 1836 73 1866 177
rect 1908 73 1938 177
rect 1980 73 2010 177
rect 2170 47 2570 177
<< scpmoshvt >>
rect 164 297 194 405
rect 327 350 435 380
rect 928 396 1036 426
rect 1709 396 1817 426
<< ndiff >>
rect 27 116 80 151
rect 27 82 35 116
rect 69 82 80 116
rect 27 47 80 82
rect 110 138 163 151
rect 110 104 121 138
rect 155 104 163 138
rect 110 47 163 104
rect 217 129 270 177
rect 217 95 225 129
rect 259 95 270 129
rect 217 47 270 95
rect 670 129 723 177
rect 670 95 681 129
rect 715 95 723 129
rect 670 47 723 95
rect 777 154 830 177
rect 777 120 785 154
rect 819 120 830 154
rect 777 73 830 120
rect 860 73 902 177
rect 932 73 974 177
rect 1004 73 1046 177
rect 1076 73 1118 177
rect 1148 73 1190 177
rect 1220 119 1276 177
rect 1220 85 1231 119
rect 1265 85 1276 119
rect 1220 73 1276 85
rect 1306 119 1362 177
rect 1306 85 1317 119
rect 1351 85 1362 119
rect 1306 73 1362 85
rect 1392 153 1448 177
rect 1392 119 1403 153
rect 1437 119 1448 153
rect 1392 73 1448 119
rect 1478 119 1534 177
rect 1478 85 1489 119
rect 1523 85 1534 119
rect 1478 73 1534 85
rect 1564 119 1620 177
rect 1564 85 1575 119
rect 1609 85 1620 119
rect 1564 73 1620 85
rect 1650 73 1692 177
rect 1722 73 1764 177
rect 1794 73 1836 177
rect 1866 73 1908 177
rect 1938 73 1980 177
rect 2010 154 2063 177
rect 2010 120 2021 154
rect 2055 120 2063 154
rect 2010 73 2063 120
rect 2117 129 2170 177
rect 2117 95 2125 129
rect 2159 95 2170 129
rect 2117 47 2170 95
rect 2570 129 2623 177
rect 2570 95 2581 129
rect 2615 95 2623 129
rect 2570 47 2623 95
<< pdiff >>
rect 327 425 435 433
rect 111 368 164 405
rect 111 334 119 368
rect 153 334 164 368
rect 111 297 164 334
rect 194 385 247 405
rect 194 351 205 385
rect 239 351 247 385
rect 327 391 364 425
rect 398 391 435 425
rect 327 380 435 391
rect 194 297 247 351
rect 327 339 435 350
rect 327 305 364 339
rect 398 305 435 339
rect 327 297 435 305
rect 928 471 1036 479
rect 928 437 965 471
rect 999 437 1036 471
rect 928 426 1036 437
rect 928 385 1036 396
rect 928 351 965 385
rect 999 351 1036 385
rect 928 343 1036 351
rect 1709 471 1817 479
rect 1709 437 1746 471
rect 1780 437 1817 471
rect 1709 426 1817 437
rect 1709 385 1817 396
rect 1709 351 1746 385
rect 1780 351 1817 385
rect 1709 343 1817 351
<< ndiffc >>
rect 35 82 69 116
rect 121 104 155 138
rect 225 95 259 129
rect 681 95 715 129
rect 785 120 819 154
rect 1231 85 1265 119
rect 1317 85 1351 119
rect 1403 119 1437 153
rect 1489 85 1523 119
rect 1575 85 1609 119
rect 2021 120 2055 154
rect 2125 95 2159 129
rect 2581 95 2615 129
<< pdiffc >>
rect 119 334 153 368
rect 205 351 239 385
rect 364 391 398 425
rect 364 305 398 339
rect 965 437 999 471
rect 965 351 999 385
rect 1746 437 1780 471
rect 1746 351 1780 385
<< poly >>
rect 246 502 860 523
rect 236 493 860 502
rect 236 486 290 493
rect 236 452 246 486
rect 280 452 290 486
rect 236 436 290 452
rect 164 405 194 431
rect 450 380 480 493
rect 301 350 327 380
rect 435 350 480 380
rect 164 265 194 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 152 249 206 265
rect 152 215 162 249
rect 196 215 206 249
rect 152 199 206 215
rect 626 249 680 265
rect 626 215 636 249
rect 670 215 680 249
rect 626 203 680 215
rect 270 199 680 203
rect 830 222 860 493
rect 1073 462 1127 478
rect 1073 428 1083 462
rect 1117 428 1127 462
rect 1073 426 1127 428
rect 902 396 928 426
rect 1036 412 1127 426
rect 1276 443 1564 473
rect 1036 396 1117 412
rect 1106 249 1160 265
rect 1106 222 1116 249
rect 830 215 1116 222
rect 1150 222 1160 249
rect 1150 215 1220 222
rect 80 151 110 199
rect 270 177 670 199
rect 830 192 1220 215
rect 830 177 860 192
rect 902 177 932 192
rect 974 177 1004 192
rect 1046 177 1076 192
rect 1118 177 1148 192
rect 1190 177 1220 192
rect 1276 177 1306 443
rect 1534 401 1564 443
rect 1618 462 1672 478
rect 1618 428 1628 462
rect 1662 428 1672 462
rect 1618 426 1672 428
rect 1618 412 1709 426
rect 1350 385 1404 401
rect 1350 351 1360 385
rect 1394 351 1404 385
rect 1350 335 1404 351
rect 1522 385 1576 401
rect 1628 396 1709 412
rect 1817 396 1843 426
rect 1522 351 1532 385
rect 1566 351 1576 385
rect 1522 335 1576 351
rect 1362 177 1392 335
rect 1448 177 1478 203
rect 1534 177 1564 335
rect 1680 249 1734 265
rect 1680 222 1690 249
rect 1620 215 1690 222
rect 1724 222 1734 249
rect 2160 249 2214 265
rect 1724 215 2010 222
rect 1620 192 2010 215
rect 2160 215 2170 249
rect 2204 215 2214 249
rect 2160 203 2214 215
rect 2160 199 2570 203
rect 1620 177 1650 192
rect 1692 177 1722 192
rect 1764 177 1794 192
rect 1836 177 1866 192
rect 1908 177 1938 192
rect 1980 177 2010 192
rect 2170 177 2570 199
rect 830 47 860 73
rect 902 47 932 73
rect 974 47 1004 73
rect 1046 47 1076 73
rect 1118 47 1148 73
rect 1190 47 1220 73
rect 1276 47 1306 73
rect 1362 51 1392 73
rect 1448 51 1478 73
rect 80 21 110 47
rect 270 21 670 47
rect 1362 21 1478 51
rect 1534 47 1564 73
rect 1620 47 1650 73
rect 1692 47 1722 73
rect 1764 47 1794 73
rect 1836 47 1866 73
rect 1908 47 1938 73
rect 1980 47 2010 73
rect 2170 21 2570 47
<< polycont >>
rect 246 452 280 486
rect 35 215 69 249
rect 162 215 196 249
rect 636 215 670 249
rect 1083 428 1117 462
rect 1116 215 1150 249
rect 1628 428 1662 462
rect 1360 351 1394 385
rect 1532 351 1566 385
rect 1690 215 1724 249
rect 2170 215 2204 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2668 561
rect 119 368 153 527
rect 205 452 246 486
rect 280 452 296 486
rect 965 471 999 527
rect 205 385 255 452
rect 189 351 205 385
rect 239 351 255 385
rect 364 425 398 428
rect 965 421 999 437
rect 1067 428 1083 462
rect 1117 428 1167 462
rect 1067 425 1167 428
rect 364 375 398 391
rect 704 351 965 385
rect 999 351 1360 385
rect 1394 351 1410 385
rect 119 317 153 334
rect 119 283 314 317
rect 348 305 364 339
rect 398 305 414 339
rect 29 249 69 265
rect 364 249 398 305
rect 636 249 670 265
rect 704 249 738 351
rect 1444 317 1478 527
rect 1746 471 1780 527
rect 1612 428 1628 462
rect 1662 428 1678 462
rect 1746 421 1780 437
rect 1516 351 1532 385
rect 1566 351 1746 385
rect 1780 351 2055 385
rect 1100 283 1740 317
rect 2021 249 2055 351
rect 2170 249 2204 265
rect 29 215 35 249
rect 29 199 69 215
rect 121 215 162 249
rect 196 215 414 249
rect 670 215 819 249
rect 1100 215 1116 249
rect 1150 215 1690 249
rect 1724 215 1740 249
rect 2021 215 2170 249
rect 121 138 155 215
rect 636 199 670 215
rect 35 116 69 132
rect 105 104 121 138
rect 155 104 171 138
rect 225 129 259 145
rect 35 17 69 82
rect 489 113 523 187
rect 785 154 819 215
rect 681 129 715 145
rect 259 95 681 113
rect 1403 153 1443 215
rect 2021 154 2055 215
rect 2170 199 2204 215
rect 785 104 819 120
rect 1231 119 1265 135
rect 225 79 715 95
rect 1231 69 1265 85
rect 1317 119 1351 135
rect 1387 119 1403 153
rect 1437 119 1453 153
rect 1489 119 1523 135
rect 1317 51 1523 85
rect 1575 119 1609 135
rect 2021 104 2055 120
rect 2125 129 2159 145
rect 1575 69 1609 85
rect 2581 129 2615 145
rect 2159 113 2179 119
rect 2159 95 2581 113
rect 2125 79 2615 95
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2668 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 364 428 398 462
rect 1083 428 1117 462
rect 1628 428 1662 462
rect 35 215 69 249
rect 1231 85 1265 119
rect 1575 85 1609 119
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
<< metal1 >>
rect 0 561 2668 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2668 561
rect 0 496 2668 527
rect 352 462 1674 468
rect 352 428 364 462
rect 398 428 1083 462
rect 1117 428 1628 462
rect 1662 428 1674 462
rect 352 422 1674 428
rect 29 249 75 261
rect 29 215 35 249
rect 69 215 75 249
rect 29 104 75 215
rect 1219 119 1277 125
rect 1219 104 1231 119
rect 29 85 1231 104
rect 1265 104 1277 119
rect 1563 119 1621 125
rect 1563 104 1575 119
rect 1265 85 1575 104
rect 1609 85 1621 119
rect 29 76 1621 85
rect 0 17 2668 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2668 17
rect 0 -48 2668 -17
<< labels >>
flabel scpmoshvt 381 365 381 365 0 FreeSans 160 0 0 0 MKP_p^
flabel scpmoshvt 982 411 982 411 0 FreeSans 160 0 0 0 MR_pA^
flabel scpmoshvt 1763 411 1763 411 0 FreeSans 160 0 0 0 MR_pB^
flabel scnmos 95 99 95 99 0 FreeSans 160 0 0 0 MR_n^
flabel scnmos 470 112 470 112 0 FreeSans 160 0 0 0 MC_iA^
flabel scnmos 2370 112 2370 112 0 FreeSans 160 0 0 0 MC_iB^
flabel scpmoshvt 179 351 179 351 0 FreeSans 160 0 0 0 MP_p^
flabel scnmos 845 125 845 125 0 FreeSans 160 0 0 0 MKE_nA1^
flabel scnmos 917 125 917 125 0 FreeSans 160 0 0 0 MKE_nA2^
flabel scnmos 989 125 989 125 0 FreeSans 160 0 0 0 MKE_nA3^
flabel scnmos 1061 125 1061 125 0 FreeSans 160 0 0 0 MKE_nA4^
flabel scnmos 1133 125 1133 125 0 FreeSans 160 0 0 0 MKE_nA5^
flabel scnmos 1205 125 1205 125 0 FreeSans 160 0 0 0 MKE_nA6^
flabel scnmos 1635 125 1635 125 0 FreeSans 160 0 0 0 MKE_nB6^
flabel scnmos 1707 125 1707 125 0 FreeSans 160 0 0 0 MKE_nB5^
flabel scnmos 1779 125 1779 125 0 FreeSans 160 0 0 0 MKE_nB4^
flabel scnmos 1851 125 1851 125 0 FreeSans 160 0 0 0 MKE_nB3^
flabel scnmos 1923 125 1923 125 0 FreeSans 160 0 0 0 MKE_nB2^
flabel scnmos 1995 125 1995 125 0 FreeSans 160 0 0 0 MKE_nB1^
flabel scnmos 1291 125 1291 125 0 FreeSans 160 0 0 0 ME_nB^
flabel scnmos 1549 125 1549 125 0 FreeSans 160 0 0 0 ME_nB^
flabel scnmos 1377 125 1377 125 0 FreeSans 160 0 0 0 ME_nA^
flabel scnmos 1463 125 1463 125 0 FreeSans 160 0 0 0 ME_nA^
flabel ndiff 860 73 902 177 0 FreeSans 160 0 0 0 KA1
flabel ndiff 1938 73 1980 177 0 FreeSans 160 0 0 0 KB1
flabel ndiff 932 73 974 177 0 FreeSans 160 0 0 0 KA2
flabel ndiff 1866 73 1908 177 0 FreeSans 160 0 0 0 KB2
flabel ndiff 1004 73 1046 177 0 FreeSans 160 0 0 0 KA3
flabel ndiff 1794 73 1836 177 0 FreeSans 160 0 0 0 KB3
flabel ndiff 1076 73 1118 177 0 FreeSans 160 0 0 0 KA4
flabel ndiff 1722 73 1764 177 0 FreeSans 160 0 0 0 KB4
flabel ndiff 1148 73 1190 177 0 FreeSans 160 0 0 0 KA5
flabel ndiff 1650 73 1692 177 0 FreeSans 160 0 0 0 KB5
flabel locali 1317 51 1523 85 0 FreeSans 160 0 0 0 N1
flabel locali 704 351 1410 385 0 FreeSans 160 0 0 0 FNA
flabel locali 1516 351 2055 385 0 FreeSans 160 0 0 0 FNB
flabel locali 121 215 414 249 0 FreeSans 160 0 0 0 FP
flabel locali 489 79 523 187 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 2125 85 2179 119 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 1067 425 1083 462 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal input
flabel locali 29 199 35 265 0 FreeSans 160 0 0 0 CLKN
port 4 nsew signal input
flabel locali 1403 119 1443 249 0 FreeSans 160 0 0 0 Y
port 9 nsew signal output
flabel metal1 0 -48 2668 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 0 496 2668 592 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2668 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 2668 544
string MASKHINTS_NPC 0 195 2668 269
string MASKHINTS_NSDM 0 -38 2668 203
string MASKHINTS_PSDM 0 271 2668 582
<< end >>
