magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 2640 1852
rect -1298 -999 2678 1842
rect -1260 -1308 2640 -999
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 -17 1380 193
<< scnmos >>
rect 80 47 480 177
rect 640 47 670 151
rect 712 47 742 151
rect 784 47 814 151
rect 856 47 886 151
rect 956 47 986 151
rect 1184 47 1214 151
rect 1270 47 1300 151
<< scpmoshvt >>
rect 522 389 552 497
rect 712 389 742 497
rect 1088 297 1118 405
<< ndiff >>
rect 27 129 80 177
rect 27 95 35 129
rect 69 95 80 129
rect 27 47 80 95
rect 480 93 533 177
rect 480 59 491 93
rect 525 59 533 93
rect 480 47 533 59
rect 587 116 640 151
rect 587 82 595 116
rect 629 82 640 116
rect 587 47 640 82
rect 670 47 712 151
rect 742 47 784 151
rect 814 47 856 151
rect 886 116 956 151
rect 886 82 897 116
rect 931 82 956 116
rect 886 47 956 82
rect 986 116 1039 151
rect 986 82 997 116
rect 1031 82 1039 116
rect 986 47 1039 82
rect 1131 116 1184 151
rect 1131 82 1139 116
rect 1173 82 1184 116
rect 1131 47 1184 82
rect 1214 116 1270 151
rect 1214 82 1225 116
rect 1259 82 1270 116
rect 1214 47 1270 82
rect 1300 116 1353 151
rect 1300 82 1311 116
rect 1345 82 1353 116
rect 1300 47 1353 82
<< pdiff >>
rect 469 460 522 497
rect 469 426 477 460
rect 511 426 522 460
rect 469 389 522 426
rect 552 460 605 497
rect 552 426 563 460
rect 597 426 605 460
rect 552 389 605 426
rect 659 460 712 497
rect 659 426 667 460
rect 701 426 712 460
rect 659 389 712 426
rect 742 460 795 497
rect 742 426 753 460
rect 787 426 795 460
rect 742 389 795 426
rect 1035 368 1088 405
rect 1035 334 1043 368
rect 1077 334 1088 368
rect 1035 297 1088 334
rect 1118 368 1171 405
rect 1118 334 1129 368
rect 1163 334 1171 368
rect 1118 297 1171 334
<< ndiffc >>
rect 35 95 69 129
rect 491 59 525 93
rect 595 82 629 116
rect 897 82 931 116
rect 997 82 1031 116
rect 1139 82 1173 116
rect 1225 82 1259 116
rect 1311 82 1345 116
<< pdiffc >>
rect 477 426 511 460
rect 563 426 597 460
rect 667 426 701 460
rect 753 426 787 460
rect 1043 334 1077 368
rect 1129 334 1163 368
<< poly >>
rect 522 497 552 523
rect 712 497 742 523
rect 1088 405 1118 431
rect 522 265 552 389
rect 712 265 742 389
rect 1088 265 1118 297
rect 426 249 480 265
rect 426 215 436 249
rect 470 215 480 249
rect 426 203 480 215
rect 80 177 480 203
rect 522 249 576 265
rect 522 215 532 249
rect 566 215 576 249
rect 522 199 576 215
rect 640 249 886 265
rect 640 235 735 249
rect 640 151 670 235
rect 712 215 735 235
rect 769 235 886 249
rect 769 215 814 235
rect 712 199 814 215
rect 712 151 742 199
rect 784 151 814 199
rect 856 151 886 235
rect 928 249 986 265
rect 928 215 938 249
rect 972 215 986 249
rect 928 199 986 215
rect 1088 249 1142 265
rect 1088 215 1098 249
rect 1132 215 1142 249
rect 1088 199 1142 215
rect 1270 249 1337 265
rect 1270 215 1293 249
rect 1327 215 1337 249
rect 1270 199 1337 215
rect 956 151 986 199
rect 1270 196 1300 199
rect 1184 166 1300 196
rect 1184 151 1214 166
rect 1270 151 1300 166
rect 80 21 480 47
rect 640 21 670 47
rect 712 21 742 47
rect 784 21 814 47
rect 856 21 886 47
rect 956 21 986 47
rect 1184 21 1214 47
rect 1270 21 1300 47
<< polycont >>
rect 436 215 470 249
rect 532 215 566 249
rect 735 215 769 249
rect 938 215 972 249
rect 1098 215 1132 249
rect 1293 215 1327 249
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
rect 1351 527 1380 561
rect 477 460 511 476
rect 477 333 511 426
rect 563 460 597 527
rect 563 410 597 426
rect 667 460 701 476
rect 667 333 701 426
rect 753 460 787 476
rect 753 410 787 426
rect 1043 368 1077 384
rect 1043 333 1077 334
rect 436 299 511 333
rect 545 299 701 333
rect 735 299 1077 333
rect 1129 368 1163 527
rect 1129 318 1163 334
rect 436 249 470 299
rect 545 289 615 299
rect 545 265 579 289
rect 436 161 470 215
rect 532 249 579 265
rect 566 215 579 249
rect 735 249 769 299
rect 857 289 891 299
rect 532 199 566 215
rect 735 199 769 215
rect 938 249 972 265
rect 938 184 972 215
rect 35 129 69 145
rect 29 95 35 119
rect 436 127 629 161
rect 29 93 69 95
rect 595 116 629 127
rect 813 150 972 184
rect 813 116 847 150
rect 1006 116 1040 299
rect 1225 265 1259 426
rect 1317 265 1351 323
rect 1098 249 1259 265
rect 1132 231 1259 249
rect 1098 199 1132 215
rect 1139 116 1173 132
rect 29 85 491 93
rect 35 59 491 85
rect 525 59 541 93
rect 629 82 847 116
rect 881 82 897 116
rect 931 82 947 116
rect 981 82 997 116
rect 1031 82 1047 116
rect 595 66 629 82
rect 1139 17 1173 82
rect 1225 116 1259 231
rect 1293 249 1351 265
rect 1327 233 1351 249
rect 1293 199 1317 215
rect 1225 66 1259 82
rect 1311 116 1345 132
rect 1311 17 1345 82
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
rect 1351 -17 1380 17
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
rect 753 426 787 460
rect 1225 426 1259 460
rect 897 82 931 116
rect 1317 215 1327 233
rect 1327 215 1351 233
rect 1317 199 1351 215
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
<< metal1 >>
rect 0 561 1380 592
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
rect 1351 527 1380 561
rect 0 496 1380 527
rect 741 460 1271 466
rect 741 426 753 460
rect 787 438 1225 460
rect 787 426 799 438
rect 741 420 799 426
rect 1213 426 1225 438
rect 1259 426 1271 460
rect 1213 420 1271 426
rect 1311 233 1357 245
rect 1311 199 1317 233
rect 1351 199 1357 233
rect 1311 122 1357 199
rect 885 116 1357 122
rect 885 82 897 116
rect 931 82 1357 116
rect 885 76 1357 82
rect 0 17 1380 48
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
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
flabel scnmos 655 99 655 99 0 FreeSans 160 0 0 0 MKE_n1^
flabel scnmos 727 99 727 99 0 FreeSans 160 0 0 0 MKE_n2^
flabel scnmos 799 99 799 99 0 FreeSans 160 0 0 0 MKE_n3^
flabel scnmos 871 99 871 99 0 FreeSans 160 0 0 0 MKE_n4^
flabel scnmos 971 99 971 99 0 FreeSans 160 0 0 0 ME_n^
flabel scnmos 1199 99 1199 99 0 FreeSans 160 0 0 0 MR_n^
flabel scnmos 1285 99 1285 99 0 FreeSans 160 0 0 0 MR_n^
flabel scnmos 280 112 280 112 0 FreeSans 160 0 0 0 MC_i^
flabel scpmoshvt 537 443 537 443 0 FreeSans 160 0 0 0 MR_p^
flabel scpmoshvt 727 443 727 443 0 FreeSans 160 0 0 0 MKP_p^
flabel scpmoshvt 1103 351 1103 351 0 FreeSans 160 0 0 0 MP_p^
flabel locali 436 127 629 161 0 FreeSans 160 0 0 0 FN
flabel locali 1225 66 1259 460 0 FreeSans 160 0 0 0 FP
flabel ndiff 670 47 712 151 0 FreeSans 160 0 0 0 K1
flabel ndiff 742 47 784 151 0 FreeSans 160 0 0 0 K2
flabel ndiff 814 47 856 151 0 FreeSans 160 0 0 0 K3
flabel locali 29 85 63 119 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 35 79 69 145 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 545 299 701 333 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel locali 581 289 615 323 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
flabel locali 1327 199 1351 215 0 FreeSans 160 0 0 0 CLKN
port 3 nsew signal input
flabel locali 1317 289 1351 323 0 FreeSans 160 0 0 0 CLKN
port 3 nsew signal input
flabel locali 735 299 1077 333 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel locali 857 289 891 323 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel metal1 0 -48 1380 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 496 1380 592 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 0 195 1380 269
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
<< end >>
