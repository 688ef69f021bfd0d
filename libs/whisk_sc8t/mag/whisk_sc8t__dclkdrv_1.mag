magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 193
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
rect 252 47 282 177
rect 338 47 368 177
<< scpmoshvt >>
rect 166 389 196 497
<< ndiff >>
rect 27 163 80 177
rect 27 129 35 163
rect 69 129 80 163
rect 27 95 80 129
rect 27 61 35 95
rect 69 61 80 95
rect 27 47 80 61
rect 110 129 166 177
rect 110 95 121 129
rect 155 95 166 129
rect 110 47 166 95
rect 196 93 252 177
rect 196 59 207 93
rect 241 59 252 93
rect 196 47 252 59
rect 282 129 338 177
rect 282 95 293 129
rect 327 95 338 129
rect 282 47 338 95
rect 368 163 421 177
rect 368 129 379 163
rect 413 129 421 163
rect 368 95 421 129
rect 368 61 379 95
rect 413 61 421 95
rect 368 47 421 61
<< pdiff >>
rect 113 460 166 497
rect 113 426 121 460
rect 155 426 166 460
rect 113 389 166 426
rect 196 460 249 497
rect 196 426 207 460
rect 241 426 249 460
rect 196 389 249 426
<< ndiffc >>
rect 35 129 69 163
rect 35 61 69 95
rect 121 95 155 129
rect 207 59 241 93
rect 293 95 327 129
rect 379 129 413 163
rect 379 61 413 95
<< pdiffc >>
rect 121 426 155 460
rect 207 426 241 460
<< poly >>
rect 166 497 196 523
rect 166 265 196 389
rect 80 249 368 265
rect 80 215 213 249
rect 247 215 368 249
rect 80 199 368 215
rect 80 177 110 199
rect 166 177 196 199
rect 252 177 282 199
rect 338 177 368 199
rect 80 21 110 47
rect 166 21 196 47
rect 252 21 282 47
rect 338 21 368 47
<< polycont >>
rect 213 215 247 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 121 460 155 476
rect 35 163 69 179
rect 35 95 69 129
rect 121 177 155 426
rect 207 460 241 527
rect 207 410 241 426
rect 197 215 213 249
rect 247 215 263 249
rect 121 143 327 177
rect 121 129 155 143
rect 293 129 327 143
rect 121 79 155 95
rect 207 93 241 109
rect 35 17 69 61
rect 293 79 327 95
rect 379 163 413 179
rect 379 95 413 129
rect 207 17 241 59
rect 379 17 413 61
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel scnmos 95 112 95 112 0 FreeSans 160 0 0 0 MN0^
flabel scnmos 181 112 181 112 0 FreeSans 160 0 0 0 MN0^
flabel scnmos 267 112 267 112 0 FreeSans 160 0 0 0 MN0^
flabel scnmos 353 112 353 112 0 FreeSans 160 0 0 0 MN0^
flabel scpmoshvt 181 443 181 443 0 FreeSans 160 0 0 0 MP0^
flabel locali 197 215 263 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 121 79 155 476 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel locali 121 143 327 177 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 460 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 496 460 592 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
