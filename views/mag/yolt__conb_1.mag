magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 406 854
<< pdiff >>
rect 67 557 209 641
rect 159 557 301 641
<< ndiff >>
rect 67 175 209 259
rect 159 175 301 259
<< poly >>
rect 123 531 153 667
rect 123 340 153 531
rect 123 149 153 285
rect 123 285 153 340
rect 111 307 165 373
rect 215 531 245 667
rect 215 476 245 531
rect 215 149 245 285
rect 215 285 245 476
rect 203 443 257 509
<< scpmoshvt >>
rect 123 557 153 641
rect 215 557 245 641
<< scnmos >>
rect 123 175 153 259
rect 215 175 245 259
<< polycont >>
rect 121 323 155 357
rect 213 459 247 493
<< pdiffc >>
rect 75 595 109 629
rect 167 595 201 629
rect 259 595 293 629
<< ndiffc >>
rect 75 187 109 221
rect 167 187 201 221
rect 259 187 293 221
<< locali >>
rect 0 -17 368 17
rect 0 799 368 833
rect 121 289 155 391
rect 213 425 247 527
rect 75 561 109 663
rect 167 561 201 816
rect 259 561 293 663
rect 75 153 109 255
rect 167 0 201 255
rect 259 153 293 255
rect 75 357 339 391
rect 259 561 339 595
rect 75 357 109 595
rect 305 357 339 595
rect 75 153 109 187
rect 259 153 293 187
rect 213 425 247 459
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 75 153 109 187
rect 259 153 293 187
rect 213 425 247 459
<< metal1 >>
rect 0 -48 368 48
rect 0 768 368 864
rect 78 156 290 184
rect 216 156 244 456
rect 63 147 121 193
rect 121 147 124 193
rect 247 147 305 193
rect 244 147 247 193
rect 201 419 259 465
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 HI
port 1 nsew signal output
flabel locali s 213 425 247 459 0 FreeSans 200 0 0 0 LO
port 2 nsew signal output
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
