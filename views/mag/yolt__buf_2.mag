magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 498 854
<< pdiff >>
rect 67 540 209 668
rect 159 540 165 668
rect 165 540 301 740
rect 251 540 393 740
<< ndiff >>
rect 67 153 209 237
rect 159 153 165 237
rect 165 107 301 237
rect 251 107 393 237
<< poly >>
rect 120 514 150 694
rect 120 340 150 514
rect 120 127 150 263
rect 120 263 150 340
rect 111 307 165 373
rect 215 514 245 766
rect 215 476 245 514
rect 215 81 245 263
rect 215 263 245 476
rect 203 443 257 509
rect 307 514 337 766
rect 307 340 337 514
rect 307 81 337 263
rect 307 263 337 340
rect 295 307 349 373
<< scpmoshvt >>
rect 120 540 150 668
rect 215 540 245 740
rect 307 540 337 740
<< scnmos >>
rect 120 153 150 237
rect 215 107 245 237
rect 307 107 337 237
<< polycont >>
rect 121 323 155 357
rect 213 459 247 493
rect 305 323 339 357
<< pdiffc >>
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
rect 259 663 293 697
rect 351 595 385 629
rect 351 663 385 697
<< ndiffc >>
rect 75 187 109 221
rect 167 187 201 221
rect 259 119 293 153
rect 259 187 293 221
rect 351 119 385 153
rect 351 187 385 221
<< locali >>
rect 0 -17 460 17
rect 0 799 460 833
rect 121 289 155 391
rect 213 425 247 527
rect 305 289 339 391
rect 75 561 109 663
rect 167 561 201 816
rect 259 561 293 731
rect 351 561 385 816
rect 75 153 109 255
rect 167 0 201 255
rect 259 85 293 255
rect 351 0 385 255
rect 29 221 109 255
rect 213 357 339 391
rect 29 493 247 527
rect 305 459 339 527
rect 29 221 63 527
rect 75 493 109 595
rect 213 357 247 459
rect 259 561 293 595
rect 259 221 293 255
rect 305 459 339 493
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
rect 259 561 293 595
rect 259 221 293 255
rect 305 459 339 493
<< metal1 >>
rect 0 -48 460 48
rect 0 768 460 864
rect 262 462 336 490
rect 262 224 290 592
rect 247 555 305 601
rect 247 215 305 261
rect 293 453 351 499
rect 290 453 293 499
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 305 493 339 527 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 mid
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
