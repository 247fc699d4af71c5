magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 222 854
<< locali >>
rect 0 -17 184 17
rect 0 799 184 833
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 29 799 63 833
rect 121 799 155 833
<< metal1 >>
rect 0 -48 184 48
rect 0 768 184 864
<< labels >>
flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 768 184 864 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 816
string MASKHINTS_NSDM 0 -38 184 310
string MASKHINTS_PSDM 0 515 184 854
string MASKHINTS_HVTP 0 504 184 816
string MASKHINTS_STDCELL 0 0 184 816
<< end >>
