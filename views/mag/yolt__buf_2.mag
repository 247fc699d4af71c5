magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 406 854
<< pdiff >>
rect 27 540 161 668
rect 111 540 124 668
rect 124 540 256 740
rect 206 540 340 740
<< ndiff >>
rect 27 153 161 237
rect 111 153 124 237
rect 124 107 256 237
rect 206 107 340 237
<< poly >>
rect 79 514 109 694
rect 79 340 109 514
rect 79 127 109 263
rect 79 263 109 340
rect 67 307 121 373
rect 174 514 204 766
rect 174 476 204 514
rect 174 81 204 263
rect 174 263 204 476
rect 162 443 216 509
rect 258 514 288 766
rect 258 340 288 514
rect 258 81 288 263
rect 258 263 288 340
rect 246 307 300 373
<< scpmoshvt >>
rect 79 540 109 668
rect 174 540 204 740
rect 258 540 288 740
<< scnmos >>
rect 79 153 109 237
rect 174 107 204 237
rect 258 107 288 237
<< polycont >>
rect 77 323 111 357
rect 172 459 206 493
rect 256 323 290 357
<< pdiffc >>
rect 35 595 69 629
rect 119 595 153 629
rect 214 595 248 629
rect 214 663 248 697
rect 298 595 332 629
rect 298 663 332 697
<< ndiffc >>
rect 35 187 69 221
rect 119 187 153 221
rect 214 119 248 153
rect 214 187 248 221
rect 298 119 332 153
rect 298 187 332 221
<< locali >>
rect 0 -17 368 17
rect 0 799 368 833
rect 77 289 111 391
rect 172 425 206 527
rect 256 289 290 391
rect 35 561 69 663
rect 119 561 153 816
rect 214 561 248 731
rect 298 561 332 816
rect 35 153 69 255
rect 119 0 153 255
rect 214 85 248 255
rect 298 0 332 255
rect 29 357 111 391
rect 213 85 248 119
rect 172 357 290 391
rect 119 425 206 459
rect 119 459 206 493
rect 35 493 206 527
rect 35 493 69 595
rect 119 425 153 527
rect 172 357 206 459
rect 119 425 153 459
rect 35 187 69 221
rect 214 561 248 595
rect 214 221 248 255
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 119 425 153 459
rect 35 187 69 221
rect 214 561 248 595
rect 214 221 248 255
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
rect 38 224 150 252
rect 217 224 245 592
rect 38 190 66 252
rect 122 224 150 456
rect 107 419 165 465
rect 23 181 81 227
rect 202 555 260 601
rect 202 215 260 261
<< labels >>
flabel locali s 29 357 63 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 85 247 119 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
flabel locali s 35 153 69 187 0 FreeSans 200 0 0 0 mid
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 368 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 816
string MASKHINTS_NSDM 0 -38 368 310
string MASKHINTS_PSDM 0 515 368 854
string MASKHINTS_HVTP 0 504 368 816
string MASKHINTS_NPC 0 303 368 513
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
