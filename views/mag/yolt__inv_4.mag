magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 590 854
<< pdiff >>
rect 67 540 209 740
rect 159 540 301 740
rect 251 540 393 740
rect 343 540 485 740
<< ndiff >>
rect 292 107 301 280
rect 159 106 292 280
rect 251 107 393 280
rect 343 107 485 280
<< poly >>
rect 123 514 153 766
rect 123 340 153 514
rect 111 307 165 373
rect 212 514 242 766
rect 212 476 242 514
rect 212 80 242 306
rect 212 306 242 476
rect 203 443 257 509
rect 307 514 337 766
rect 307 340 337 514
rect 307 81 337 306
rect 307 306 337 340
rect 295 307 349 373
rect 399 514 429 766
rect 399 476 429 514
rect 399 81 429 306
rect 399 306 429 476
rect 387 443 441 509
<< scpmoshvt >>
rect 123 540 153 740
rect 212 540 242 740
rect 307 540 337 740
rect 399 540 429 740
<< scnmos >>
rect 212 106 242 280
rect 307 107 337 280
rect 399 107 429 280
<< polycont >>
rect 121 323 155 357
rect 213 459 247 493
rect 305 323 339 357
rect 397 459 431 493
<< pdiffc >>
rect 75 595 109 629
rect 75 663 109 697
rect 167 595 201 629
rect 167 663 201 697
rect 259 595 293 629
rect 259 663 293 697
rect 351 595 385 629
rect 351 663 385 697
rect 443 595 477 629
rect 443 663 477 697
<< ndiffc >>
rect 167 119 201 153
rect 167 187 201 221
rect 259 119 293 153
rect 259 187 293 221
rect 351 119 385 153
rect 351 187 385 221
rect 443 119 477 153
rect 443 187 477 221
<< locali >>
rect 0 -17 552 17
rect 0 799 552 833
rect 121 289 155 391
rect 213 425 247 527
rect 305 289 339 391
rect 397 425 431 527
rect 75 561 109 731
rect 167 561 201 816
rect 259 561 293 731
rect 351 561 385 816
rect 443 561 477 731
rect 167 0 201 255
rect 259 85 293 255
rect 351 0 385 255
rect 443 85 477 255
rect 121 289 339 323
rect 121 425 431 459
rect 443 357 523 391
rect 443 561 523 595
rect 121 357 155 459
rect 443 221 477 391
rect 489 357 523 595
rect 75 561 109 595
rect 259 561 293 595
rect 443 561 477 595
rect 443 85 477 119
rect 259 85 293 119
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 75 561 109 595
rect 259 561 293 595
rect 443 561 477 595
rect 443 85 477 119
rect 259 85 293 119
<< metal1 >>
rect 0 -48 552 48
rect 0 768 552 864
rect 262 88 474 116
rect 78 564 474 592
rect 63 555 121 601
rect 121 555 124 601
rect 247 555 305 601
rect 244 555 247 601
rect 305 555 308 601
rect 431 555 489 601
rect 428 555 431 601
rect 431 79 489 125
rect 428 79 431 125
rect 247 79 305 125
rect 305 79 308 125
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 489 357 523 391 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 552 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 816
string MASKHINTS_NSDM 0 -38 552 310
string MASKHINTS_PSDM 0 515 552 854
string MASKHINTS_HVTP 0 504 552 816
string MASKHINTS_NPC 0 303 552 513
string MASKHINTS_STDCELL 0 0 552 816
<< end >>
