magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 1536 1852
rect -1298 -999 1574 1842
rect -1260 -1308 1536 -999
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 193
<< scnmos >>
rect 109 47 139 157
<< scpmoshvt >>
rect 109 323 139 497
<< ndiff >>
rect 56 119 109 157
rect 56 85 64 119
rect 98 85 109 119
rect 56 47 109 85
rect 139 119 192 157
rect 139 85 150 119
rect 184 85 192 119
rect 139 47 192 85
<< pdiff >>
rect 56 461 109 497
rect 56 427 64 461
rect 98 427 109 461
rect 56 393 109 427
rect 56 359 64 393
rect 98 359 109 393
rect 56 323 109 359
rect 139 461 192 497
rect 139 427 150 461
rect 184 427 192 461
rect 139 393 192 427
rect 139 359 150 393
rect 184 359 192 393
rect 139 323 192 359
<< ndiffc >>
rect 64 85 98 119
rect 150 85 184 119
<< pdiffc >>
rect 64 427 98 461
rect 64 359 98 393
rect 150 427 184 461
rect 150 359 184 393
<< poly >>
rect 109 497 139 523
rect 109 265 139 323
rect 25 249 139 265
rect 25 215 35 249
rect 69 215 139 249
rect 25 199 139 215
rect 109 157 139 199
rect 109 21 139 47
<< polycont >>
rect 35 215 69 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 64 461 98 527
rect 64 393 98 427
rect 64 343 98 359
rect 150 461 184 477
rect 150 393 184 427
rect 150 249 184 359
rect 19 215 35 249
rect 69 215 85 249
rect 150 215 247 249
rect 64 119 98 135
rect 64 17 98 85
rect 150 119 184 215
rect 150 69 184 85
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 19 215 85 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 150 69 184 477 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel locali 184 215 247 249 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 496 276 592 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
