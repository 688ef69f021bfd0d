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
rect 109 47 139 177
<< scpmoshvt >>
rect 109 297 139 497
<< ndiff >>
rect 56 163 109 177
rect 56 129 64 163
rect 98 129 109 163
rect 56 95 109 129
rect 56 61 64 95
rect 98 61 109 95
rect 56 47 109 61
rect 139 163 192 177
rect 139 129 150 163
rect 184 129 192 163
rect 139 95 192 129
rect 139 61 150 95
rect 184 61 192 95
rect 139 47 192 61
<< pdiff >>
rect 56 482 109 497
rect 56 448 64 482
rect 98 448 109 482
rect 56 414 109 448
rect 56 380 64 414
rect 98 380 109 414
rect 56 346 109 380
rect 56 312 64 346
rect 98 312 109 346
rect 56 297 109 312
rect 139 482 192 497
rect 139 448 150 482
rect 184 448 192 482
rect 139 414 192 448
rect 139 380 150 414
rect 184 380 192 414
rect 139 346 192 380
rect 139 312 150 346
rect 184 312 192 346
rect 139 297 192 312
<< ndiffc >>
rect 64 129 98 163
rect 64 61 98 95
rect 150 129 184 163
rect 150 61 184 95
<< pdiffc >>
rect 64 448 98 482
rect 64 380 98 414
rect 64 312 98 346
rect 150 448 184 482
rect 150 380 184 414
rect 150 312 184 346
<< poly >>
rect 109 497 139 523
rect 109 265 139 297
rect 25 249 139 265
rect 25 215 35 249
rect 69 215 139 249
rect 25 199 139 215
rect 109 177 139 199
rect 109 21 139 47
<< polycont >>
rect 35 215 69 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 64 482 98 527
rect 64 414 98 448
rect 64 346 98 380
rect 64 296 98 312
rect 134 448 150 482
rect 184 448 200 482
rect 134 414 200 448
rect 134 380 150 414
rect 184 380 200 414
rect 134 346 200 380
rect 134 312 150 346
rect 184 312 200 346
rect 19 215 35 249
rect 69 215 85 249
rect 64 163 98 179
rect 64 95 98 129
rect 134 163 200 312
rect 134 129 150 163
rect 184 129 200 163
rect 134 95 200 129
rect 134 61 150 95
rect 184 61 200 95
rect 64 17 98 61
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
flabel locali 134 61 200 482 0 FreeSans 160 0 0 0 Y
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
