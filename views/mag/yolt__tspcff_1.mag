magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 866 854
<< pdiff >>
rect 27 579 161 709
rect 111 579 245 709
rect 299 579 433 709
rect 571 579 705 709
rect 655 579 789 709
<< ndiff >>
rect 27 153 161 237
rect 111 153 245 237
rect 299 107 433 237
rect 383 107 517 237
rect 571 107 705 237
rect 655 107 789 237
<< poly >>
rect 79 553 109 735
rect 79 340 109 553
rect 79 127 109 263
rect 79 263 109 340
rect 67 307 121 373
rect 163 553 193 735
rect 163 476 193 553
rect 163 127 193 263
rect 163 263 193 476
rect 151 443 205 509
rect 351 553 381 735
rect 351 340 381 553
rect 351 81 381 263
rect 351 263 381 340
rect 339 307 393 373
rect 435 81 465 263
rect 435 263 465 476
rect 423 443 477 509
rect 623 553 653 735
rect 623 340 653 553
rect 623 81 653 263
rect 623 263 653 340
rect 611 307 665 373
rect 707 553 737 735
rect 707 476 737 553
rect 707 81 737 263
rect 707 263 737 476
rect 695 443 749 509
<< scpmoshvt >>
rect 79 579 109 709
rect 163 579 193 709
rect 351 579 381 709
rect 623 579 653 709
rect 707 579 737 709
<< scnmos >>
rect 79 153 109 237
rect 163 153 193 237
rect 351 107 381 237
rect 435 107 465 237
rect 623 107 653 237
rect 707 107 737 237
<< polycont >>
rect 77 323 111 357
rect 161 459 195 493
rect 349 323 383 357
rect 433 459 467 493
rect 621 323 655 357
rect 705 459 739 493
<< pdiffc >>
rect 35 595 69 629
rect 35 663 69 697
rect 119 595 153 629
rect 119 663 153 697
rect 203 595 237 629
rect 203 663 237 697
rect 307 595 341 629
rect 307 663 341 697
rect 391 595 425 629
rect 391 663 425 697
rect 579 595 613 629
rect 579 663 613 697
rect 663 595 697 629
rect 663 663 697 697
rect 747 595 781 629
rect 747 663 781 697
<< ndiffc >>
rect 35 187 69 221
rect 119 187 153 221
rect 203 187 237 221
rect 307 119 341 153
rect 307 187 341 221
rect 391 119 425 153
rect 391 187 425 221
rect 475 119 509 153
rect 475 187 509 221
rect 579 119 613 153
rect 579 187 613 221
rect 663 119 697 153
rect 663 187 697 221
rect 747 119 781 153
rect 747 187 781 221
<< locali >>
rect 0 -17 828 17
rect 0 799 828 833
rect 77 289 111 391
rect 161 425 195 527
rect 349 289 383 391
rect 433 425 467 527
rect 621 289 655 391
rect 705 425 739 527
rect 35 561 69 731
rect 119 561 153 816
rect 203 561 237 731
rect 307 561 341 731
rect 391 561 425 731
rect 579 561 613 731
rect 663 561 697 816
rect 747 561 781 731
rect 35 153 69 255
rect 119 0 153 255
rect 203 153 237 255
rect 307 0 341 255
rect 391 85 425 255
rect 475 85 509 255
rect 579 85 613 255
rect 663 85 697 255
rect 747 0 781 255
rect 349 357 655 391
rect 121 425 195 459
rect 29 561 69 595
rect 203 561 341 595
rect 203 357 293 391
rect 259 493 467 527
rect 663 425 739 459
rect 663 459 739 493
rect 579 493 739 527
rect 77 289 153 323
rect 35 425 69 595
rect 203 221 237 391
rect 259 357 293 527
rect 391 493 425 595
rect 579 493 613 595
rect 663 425 697 527
rect 747 561 781 595
rect 579 221 613 255
rect 119 289 153 323
rect 663 425 697 459
rect 475 153 509 187
rect 35 425 69 459
rect 35 221 69 255
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 747 561 781 595
rect 579 221 613 255
rect 119 289 153 323
rect 663 425 697 459
rect 475 153 509 187
rect 35 425 69 459
rect 35 221 69 255
<< metal1 >>
rect 0 -48 828 48
rect 0 768 828 864
rect 478 156 694 184
rect 122 292 610 320
rect 582 564 778 592
rect 38 224 66 456
rect 666 156 694 456
rect 582 224 610 592
rect 735 555 793 601
rect 567 215 625 261
rect 107 283 165 329
rect 651 419 709 465
rect 463 147 521 193
rect 521 147 537 193
rect 23 419 81 465
rect 23 215 81 261
<< labels >>
flabel locali s 397 357 431 391 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 121 425 155 459 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 29 561 63 595 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel locali s 203 561 237 595 0 FreeSans 200 0 0 0 input_up
flabel locali s 203 153 237 187 0 FreeSans 200 0 0 0 sampled
flabel locali s 475 85 509 119 0 FreeSans 200 0 0 0 precharged
flabel locali s 391 85 425 119 0 FreeSans 200 0 0 0 evaluate_down
flabel locali s 77 289 111 323 0 FreeSans 200 0 0 0 output_bar
flabel locali s 663 85 697 119 0 FreeSans 200 0 0 0 output_down
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 799 63 833 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 828 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 816
string MASKHINTS_NSDM 0 -38 828 310
string MASKHINTS_PSDM 0 515 828 854
string MASKHINTS_HVTP 0 504 828 816
string MASKHINTS_NPC 0 303 828 513
string MASKHINTS_STDCELL 0 0 828 816
<< end >>
