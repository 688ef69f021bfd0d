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
rect 80 47 110 177
rect 166 47 196 177
<< scpmoshvt >>
rect 80 337 110 497
rect 166 337 196 497
<< ndiff >>
rect 27 163 80 177
rect 27 129 35 163
rect 69 129 80 163
rect 27 95 80 129
rect 27 61 35 95
rect 69 61 80 95
rect 27 47 80 61
rect 110 47 166 177
rect 196 163 249 177
rect 196 129 207 163
rect 241 129 249 163
rect 196 95 249 129
rect 196 61 207 95
rect 241 61 249 95
rect 196 47 249 61
<< pdiff >>
rect 27 468 80 497
rect 27 434 35 468
rect 69 434 80 468
rect 27 400 80 434
rect 27 366 35 400
rect 69 366 80 400
rect 27 337 80 366
rect 110 468 166 497
rect 110 434 121 468
rect 155 434 166 468
rect 110 400 166 434
rect 110 366 121 400
rect 155 366 166 400
rect 110 337 166 366
rect 196 468 249 497
rect 196 434 207 468
rect 241 434 249 468
rect 196 400 249 434
rect 196 366 207 400
rect 241 366 249 400
rect 196 337 249 366
<< ndiffc >>
rect 35 129 69 163
rect 35 61 69 95
rect 207 129 241 163
rect 207 61 241 95
<< pdiffc >>
rect 35 434 69 468
rect 35 366 69 400
rect 121 434 155 468
rect 121 366 155 400
rect 207 434 241 468
rect 207 366 241 400
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 337
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 80 177 110 199
rect 166 265 196 337
rect 166 249 251 265
rect 166 215 207 249
rect 241 215 251 249
rect 166 199 251 215
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 35 215 69 249
rect 207 215 241 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 468 69 527
rect 35 400 69 434
rect 35 350 69 366
rect 121 468 155 484
rect 121 400 155 434
rect 19 215 35 249
rect 69 215 85 249
rect 35 163 69 179
rect 35 95 69 129
rect 121 95 155 366
rect 207 468 241 527
rect 207 400 241 434
rect 207 350 241 366
rect 191 215 207 249
rect 241 215 257 249
rect 191 129 207 163
rect 241 129 257 163
rect 191 95 257 129
rect 121 61 207 95
rect 241 61 257 95
rect 35 17 69 61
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
flabel locali 191 215 257 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 121 61 155 484 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 155 61 191 95 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 191 61 257 163 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 496 276 592 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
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
