magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 314 854
<< pdiff >>
rect 27 557 161 641
rect 111 557 245 641
<< ndiff >>
rect 27 175 161 259
rect 111 175 245 259
<< poly >>
rect 79 531 109 667
rect 79 340 109 531
rect 79 149 109 285
rect 79 285 109 340
rect 67 307 121 373
rect 163 531 193 667
rect 163 476 193 531
rect 163 149 193 285
rect 163 285 193 476
rect 151 443 205 509
<< scpmoshvt >>
rect 79 557 109 641
rect 163 557 193 641
<< scnmos >>
rect 79 175 109 259
rect 163 175 193 259
<< polycont >>
rect 77 323 111 357
rect 161 459 195 493
<< pdiffc >>
rect 35 595 69 629
rect 119 595 153 629
rect 203 595 237 629
<< ndiffc >>
rect 35 187 69 221
rect 119 187 153 221
rect 203 187 237 221
<< locali >>
rect 0 -17 276 17
rect 0 799 276 833
rect 77 289 111 391
rect 161 425 195 527
rect 35 561 69 816
rect 119 561 153 663
rect 203 561 237 816
rect 35 0 69 255
rect 119 153 153 255
rect 203 0 237 255
rect 119 697 155 731
rect 119 85 155 119
rect 119 629 153 731
rect 119 85 153 187
rect 119 561 153 595
rect 77 357 111 391
rect 119 221 153 255
rect 161 425 195 459
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 119 561 153 595
rect 77 357 111 391
rect 119 221 153 255
rect 161 425 195 459
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
rect 80 564 150 592
rect 122 292 192 320
rect 80 360 108 592
rect 122 224 150 320
rect 164 292 192 456
rect 107 555 165 601
rect 65 351 123 397
rect 107 215 165 261
rect 149 419 207 465
<< labels >>
flabel locali s 121 697 155 731 0 FreeSans 200 0 0 0 HI
port 1 nsew signal output
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 LO
port 2 nsew signal output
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
