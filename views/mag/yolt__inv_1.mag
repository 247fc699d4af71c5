magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 314 854
<< pdiff >>
rect 27 540 161 740
<< ndiff >>
rect 27 107 161 237
<< poly >>
rect 79 514 109 766
rect 79 340 109 514
rect 79 81 109 263
rect 79 263 109 340
rect 67 307 121 373
<< scpmoshvt >>
rect 79 540 109 740
<< scnmos >>
rect 79 107 109 237
<< polycont >>
rect 77 323 111 357
<< pdiffc >>
rect 35 595 69 629
rect 35 663 69 697
rect 119 595 153 629
rect 119 663 153 697
<< ndiffc >>
rect 35 119 69 153
rect 35 187 69 221
rect 119 119 153 153
rect 119 187 153 221
<< locali >>
rect 0 -17 276 17
rect 0 799 276 833
rect 77 289 111 391
rect 35 561 69 816
rect 119 561 153 731
rect 35 0 69 255
rect 119 85 153 255
rect 29 289 111 323
rect 119 221 201 255
rect 119 425 201 459
rect 119 425 153 595
rect 167 221 201 459
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
<< labels >>
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 425 155 459 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 276 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string MASKHINTS_NSDM 0 -38 276 310
string MASKHINTS_PSDM 0 515 276 854
string MASKHINTS_HVTP 0 504 276 816
string MASKHINTS_NPC 0 303 276 513
string MASKHINTS_STDCELL 0 0 276 816
<< end >>
