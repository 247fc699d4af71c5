magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 130 854
<< psubdiff >>
rect 29 95 63 245
<< nsubdiff >>
rect 29 571 63 721
<< psubdiffcont >>
rect 29 119 63 153
rect 29 187 63 221
<< nsubdiffcont >>
rect 29 595 63 629
rect 29 663 63 697
<< locali >>
rect 0 -17 92 17
rect 0 799 92 833
rect 29 0 63 237
rect 29 579 63 816
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
<< metal1 >>
rect 0 -48 92 48
rect 0 768 92 864
<< labels >>
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 768 92 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 816
string MASKHINTS_NSDM 0 -38 92 38 0 546 92 778
string MASKHINTS_PSDM 0 38 92 270 0 778 92 854
string MASKHINTS_HVTP 0 504 92 816
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
