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
rect 80 297 110 497
rect 166 297 196 497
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
rect 27 482 80 497
rect 27 448 35 482
rect 69 448 80 482
rect 27 414 80 448
rect 27 380 35 414
rect 69 380 80 414
rect 27 346 80 380
rect 27 312 35 346
rect 69 312 80 346
rect 27 297 80 312
rect 110 482 166 497
rect 110 448 121 482
rect 155 448 166 482
rect 110 414 166 448
rect 110 380 121 414
rect 155 380 166 414
rect 110 346 166 380
rect 110 312 121 346
rect 155 312 166 346
rect 110 297 166 312
rect 196 482 249 497
rect 196 448 207 482
rect 241 448 249 482
rect 196 414 249 448
rect 196 380 207 414
rect 241 380 249 414
rect 196 346 249 380
rect 196 312 207 346
rect 241 312 249 346
rect 196 297 249 312
<< ndiffc >>
rect 35 129 69 163
rect 35 61 69 95
rect 207 129 241 163
rect 207 61 241 95
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 121 448 155 482
rect 121 380 155 414
rect 121 312 155 346
rect 207 448 241 482
rect 207 380 241 414
rect 207 312 241 346
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 80 177 110 199
rect 166 265 196 297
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
rect 35 482 69 527
rect 207 482 241 527
rect 35 414 69 448
rect 35 346 69 380
rect 105 448 121 482
rect 155 448 171 482
rect 105 414 171 448
rect 105 380 121 414
rect 155 380 171 414
rect 105 346 171 380
rect 105 312 121 346
rect 155 312 171 346
rect 207 414 241 448
rect 207 346 241 380
rect 35 296 69 312
rect 19 215 35 249
rect 69 215 85 249
rect 35 163 69 179
rect 35 95 69 129
rect 121 95 155 312
rect 207 296 241 312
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
flabel locali 191 215 257 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 19 215 85 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 121 61 155 312 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 155 61 191 95 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 191 61 257 163 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel locali 105 312 171 482 0 FreeSans 160 0 0 0 Y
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
