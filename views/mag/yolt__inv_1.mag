magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 314 854
<< pdiff >>
rect 67 540 209 740
<< ndiff >>
rect 67 107 209 237
<< poly >>
rect 123 514 153 766
rect 123 340 153 514
rect 123 81 153 263
rect 123 263 153 340
rect 111 307 165 373
<< scpmoshvt >>
rect 123 540 153 740
<< scnmos >>
rect 123 107 153 237
<< polycont >>
rect 121 323 155 357
<< pdiffc >>
rect 75 595 109 629
rect 75 663 109 697
rect 167 595 201 629
rect 167 663 201 697
<< ndiffc >>
rect 75 119 109 153
rect 75 187 109 221
rect 167 119 201 153
rect 167 187 201 221
<< locali >>
rect 0 -17 276 17
rect 0 799 276 833
rect 121 289 155 391
rect 75 561 109 816
rect 167 561 201 731
rect 75 0 109 255
rect 167 85 201 255
rect 167 221 247 255
rect 167 425 247 459
rect 167 425 201 595
rect 213 221 247 459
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
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 213 357 247 391 0 FreeSans 200 0 0 0 Y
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
