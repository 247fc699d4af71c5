magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 498 854
<< pdiff >>
rect 27 540 161 740
rect 111 540 245 740
rect 195 540 340 740
rect 290 540 424 740
<< ndiff >>
rect 243 107 245 280
rect 111 106 243 280
rect 195 107 340 280
rect 290 107 424 280
<< poly >>
rect 79 514 109 766
rect 79 340 109 514
rect 67 307 121 373
rect 163 514 193 766
rect 163 476 193 514
rect 163 80 193 306
rect 163 306 193 476
rect 151 443 205 509
rect 258 514 288 766
rect 258 340 288 514
rect 258 81 288 306
rect 258 306 288 340
rect 246 307 300 373
rect 342 514 372 766
rect 342 476 372 514
rect 342 81 372 306
rect 342 306 372 476
rect 330 443 384 509
<< scpmoshvt >>
rect 79 540 109 740
rect 163 540 193 740
rect 258 540 288 740
rect 342 540 372 740
<< scnmos >>
rect 163 106 193 280
rect 258 107 288 280
rect 342 107 372 280
<< polycont >>
rect 77 323 111 357
rect 161 459 195 493
rect 256 323 290 357
rect 340 459 374 493
<< pdiffc >>
rect 35 595 69 629
rect 35 663 69 697
rect 119 595 153 629
rect 119 663 153 697
rect 203 595 237 629
rect 203 663 237 697
rect 298 595 332 629
rect 298 663 332 697
rect 382 595 416 629
rect 382 663 416 697
<< ndiffc >>
rect 119 119 153 153
rect 119 187 153 221
rect 203 119 237 153
rect 203 187 237 221
rect 298 119 332 153
rect 298 187 332 221
rect 382 119 416 153
rect 382 187 416 221
<< locali >>
rect 0 -17 460 17
rect 0 799 460 833
rect 77 289 111 391
rect 161 425 195 527
rect 256 289 290 391
rect 340 425 374 527
rect 35 561 69 816
rect 119 561 153 731
rect 203 561 237 816
rect 298 561 332 731
rect 382 561 416 816
rect 119 0 153 255
rect 203 85 237 255
rect 298 0 332 255
rect 382 85 416 255
rect 161 357 290 391
rect 77 425 195 459
rect 256 425 374 459
rect 119 561 155 595
rect 77 357 111 459
rect 161 357 195 459
rect 256 357 290 459
rect 121 561 155 595
rect 298 561 332 595
rect 203 221 237 255
rect 382 221 416 255
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 121 561 155 595
rect 298 561 332 595
rect 203 221 237 255
rect 382 221 416 255
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
rect 124 224 413 252
rect 124 564 329 592
rect 124 224 152 592
rect 109 555 167 601
rect 286 555 344 601
rect 191 215 249 261
rect 249 215 259 261
rect 370 215 428 261
<< labels >>
flabel locali s 213 357 247 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 561 155 595 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 0 -48 460 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 460 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 816
string MASKHINTS_NSDM 0 -38 460 310
string MASKHINTS_PSDM 0 515 460 854
string MASKHINTS_HVTP 0 504 460 816
string MASKHINTS_NPC 0 303 460 513
string MASKHINTS_STDCELL 0 0 460 816
<< end >>
