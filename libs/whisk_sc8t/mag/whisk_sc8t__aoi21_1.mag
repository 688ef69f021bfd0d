magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 193
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
rect 258 47 288 177
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
rect 258 297 288 497
<< ndiff >>
rect 27 163 80 177
rect 27 129 35 163
rect 69 129 80 163
rect 27 95 80 129
rect 27 61 35 95
rect 69 61 80 95
rect 27 47 80 61
rect 110 47 166 177
rect 196 163 258 177
rect 196 129 207 163
rect 241 129 258 163
rect 196 95 258 129
rect 196 61 207 95
rect 241 61 258 95
rect 196 47 258 61
rect 288 129 341 177
rect 288 95 299 129
rect 333 95 341 129
rect 288 47 341 95
<< pdiff >>
rect 27 448 80 497
rect 27 414 35 448
rect 69 414 80 448
rect 27 380 80 414
rect 27 346 35 380
rect 69 346 80 380
rect 27 297 80 346
rect 110 485 166 497
rect 110 451 121 485
rect 155 451 166 485
rect 110 297 166 451
rect 196 469 258 497
rect 196 435 207 469
rect 241 435 258 469
rect 196 401 258 435
rect 196 367 207 401
rect 241 367 258 401
rect 196 297 258 367
rect 288 448 341 497
rect 288 414 299 448
rect 333 414 341 448
rect 288 380 341 414
rect 288 346 299 380
rect 333 346 341 380
rect 288 297 341 346
<< ndiffc >>
rect 35 129 69 163
rect 35 61 69 95
rect 207 129 241 163
rect 207 61 241 95
rect 299 95 333 129
<< pdiffc >>
rect 35 414 69 448
rect 35 346 69 380
rect 121 451 155 485
rect 207 435 241 469
rect 207 367 241 401
rect 299 414 333 448
rect 299 346 333 380
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 258 497 288 523
rect 80 265 110 297
rect 166 265 196 297
rect 258 265 288 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 152 249 206 265
rect 152 215 162 249
rect 196 215 206 249
rect 152 199 206 215
rect 258 249 345 265
rect 258 215 301 249
rect 335 215 345 249
rect 258 199 345 215
rect 80 177 110 199
rect 166 177 196 199
rect 258 177 288 199
rect 80 21 110 47
rect 166 21 196 47
rect 258 21 288 47
<< polycont >>
rect 35 215 69 249
rect 162 215 196 249
rect 301 215 335 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 121 485 155 527
rect 35 448 69 464
rect 121 435 155 451
rect 191 435 207 469
rect 241 435 257 469
rect 35 401 69 414
rect 191 401 257 435
rect 35 380 207 401
rect 69 367 207 380
rect 241 367 257 401
rect 299 448 333 464
rect 299 380 333 414
rect 35 330 69 346
rect 299 333 333 346
rect 230 299 333 333
rect 138 249 196 265
rect 19 215 35 249
rect 69 215 85 249
rect 138 215 162 249
rect 138 199 196 215
rect 35 163 69 179
rect 230 163 264 299
rect 301 249 335 265
rect 301 199 335 215
rect 35 95 69 129
rect 191 129 207 163
rect 241 129 264 163
rect 191 95 264 129
rect 191 61 207 95
rect 241 61 264 95
rect 299 129 333 145
rect 35 17 69 61
rect 299 17 333 95
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 162 199 196 265 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 138 199 162 265 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 19 215 85 249 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 301 199 335 265 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 230 61 264 333 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel locali 230 299 333 333 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel locali 191 61 257 163 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel locali 299 330 333 464 0 FreeSans 160 0 0 0 Y
port 8 nsew signal output
flabel metal1 0 -48 368 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 496 368 592 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 195 368 269
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
<< end >>
