magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 406 854
<< pdiff >>
rect 67 540 209 740
rect 159 540 301 740
<< ndiff >>
rect 67 107 209 237
rect 159 107 301 237
<< poly >>
rect 123 514 153 766
rect 123 340 153 514
rect 123 81 153 263
rect 123 263 153 340
rect 111 307 165 373
rect 215 514 245 766
rect 215 476 245 514
rect 215 81 245 263
rect 215 263 245 476
rect 203 443 257 509
<< scpmoshvt >>
rect 123 540 153 740
rect 215 540 245 740
<< scnmos >>
rect 123 107 153 237
rect 215 107 245 237
<< polycont >>
rect 121 323 155 357
rect 213 459 247 493
<< pdiffc >>
rect 75 595 109 629
rect 75 663 109 697
rect 167 595 201 629
rect 167 663 201 697
rect 259 595 293 629
rect 259 663 293 697
<< ndiffc >>
rect 75 119 109 153
rect 75 187 109 221
rect 167 119 201 153
rect 167 187 201 221
rect 259 119 293 153
rect 259 187 293 221
<< locali >>
rect 0 -17 368 17
rect 0 799 368 833
rect 121 289 155 391
rect 213 425 247 527
rect 75 561 109 816
rect 167 561 201 731
rect 259 561 293 731
rect 75 85 109 255
rect 167 0 201 255
rect 259 85 293 255
rect 259 357 339 391
rect 259 561 339 595
rect 259 221 293 391
rect 305 357 339 595
rect 259 85 293 119
rect 75 85 109 119
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 259 85 293 119
rect 75 85 109 119
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
rect 78 88 290 116
rect 247 79 305 125
rect 244 79 247 125
rect 63 79 121 125
rect 121 79 124 125
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 425 247 459 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 305 357 339 391 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 167 561 201 595 0 FreeSans 200 0 0 0 pull_up
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 368 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 816
string MASKHINTS_NSDM 0 -38 368 310
string MASKHINTS_PSDM 0 515 368 854
string MASKHINTS_HVTP 0 504 368 816
string MASKHINTS_NPC 0 303 368 513
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
