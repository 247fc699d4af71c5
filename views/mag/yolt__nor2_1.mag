magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 314 854
<< pdiff >>
rect 27 540 161 740
rect 111 540 245 740
<< ndiff >>
rect 27 107 161 237
rect 111 107 245 237
<< poly >>
rect 79 514 109 766
rect 79 340 109 514
rect 79 81 109 263
rect 79 263 109 340
rect 67 307 121 373
rect 163 514 193 766
rect 163 476 193 514
rect 163 81 193 263
rect 163 263 193 476
rect 151 443 205 509
<< scpmoshvt >>
rect 79 540 109 740
rect 163 540 193 740
<< scnmos >>
rect 79 107 109 237
rect 163 107 193 237
<< polycont >>
rect 77 323 111 357
rect 161 459 195 493
<< pdiffc >>
rect 35 595 69 629
rect 35 663 69 697
rect 119 595 153 629
rect 119 663 153 697
rect 203 595 237 629
rect 203 663 237 697
<< ndiffc >>
rect 35 119 69 153
rect 35 187 69 221
rect 119 119 153 153
rect 119 187 153 221
rect 203 119 237 153
rect 203 187 237 221
<< locali >>
rect 0 -17 276 17
rect 0 799 276 833
rect 77 289 111 391
rect 161 425 195 527
rect 35 561 69 816
rect 119 561 153 731
rect 203 561 237 731
rect 35 0 69 255
rect 119 85 153 255
rect 203 0 237 255
rect 29 289 111 323
rect 121 493 195 527
rect 119 85 155 119
rect 203 561 237 595
rect 119 221 153 255
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 203 561 237 595
rect 119 221 153 255
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
rect 122 360 234 388
rect 122 224 150 388
rect 206 360 234 592
rect 191 555 249 601
rect 107 215 165 261
<< labels >>
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 493 155 527 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel locali s 119 561 153 595 0 FreeSans 200 0 0 0 pull_up
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 276 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string MASKHINTS_NSDM 0 -38 276 310
string MASKHINTS_PSDM 0 515 276 854
string MASKHINTS_HVTP 0 504 276 816
string MASKHINTS_NPC 0 303 276 513
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
