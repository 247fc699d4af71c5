magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 866 854
<< pdiff >>
rect 159 557 161 641
rect 27 557 159 757
rect 111 557 256 641
rect 526 557 528 641
rect 394 557 526 687
rect 478 557 623 641
rect 573 557 717 641
<< ndiff >>
rect 159 153 161 237
rect 27 107 159 237
rect 111 153 256 237
rect 206 153 340 237
rect 394 153 528 237
rect 478 153 623 237
rect 573 153 717 237
rect 667 153 801 237
<< poly >>
rect 79 531 109 783
rect 79 340 109 531
rect 79 81 109 263
rect 79 263 109 340
rect 67 307 121 373
rect 174 531 204 667
rect 174 476 204 531
rect 174 127 204 263
rect 174 263 204 476
rect 162 443 216 509
rect 258 127 288 263
rect 258 263 288 340
rect 246 307 300 373
rect 446 531 476 713
rect 446 340 476 531
rect 446 127 476 263
rect 446 263 476 340
rect 434 307 488 373
rect 541 531 571 667
rect 541 476 571 531
rect 541 127 571 263
rect 541 263 571 476
rect 529 443 583 509
rect 625 531 665 667
rect 625 340 665 531
rect 630 127 660 263
rect 630 263 660 340
rect 618 307 672 373
rect 719 127 749 263
rect 719 263 749 476
rect 707 443 761 509
<< scpmoshvt >>
rect 79 557 109 757
rect 174 557 204 641
rect 446 557 476 687
rect 541 557 571 641
rect 625 557 665 641
<< scnmos >>
rect 79 107 109 237
rect 174 153 204 237
rect 258 153 288 237
rect 446 153 476 237
rect 541 153 571 237
rect 630 153 660 237
rect 719 153 749 237
<< polycont >>
rect 77 323 111 357
rect 172 459 206 493
rect 256 323 290 357
rect 444 323 478 357
rect 539 459 573 493
rect 628 323 662 357
rect 717 459 751 493
<< pdiffc >>
rect 35 595 69 629
rect 35 663 69 697
rect 119 595 153 629
rect 214 595 248 629
rect 402 595 436 629
rect 486 595 520 629
rect 581 595 615 629
rect 675 595 709 629
<< ndiffc >>
rect 35 119 69 153
rect 35 187 69 221
rect 119 187 153 221
rect 214 187 248 221
rect 298 187 332 221
rect 402 187 436 221
rect 486 187 520 221
rect 581 187 615 221
rect 675 187 709 221
rect 759 187 793 221
<< locali >>
rect 0 -17 828 17
rect 0 799 828 833
rect 77 289 111 391
rect 172 425 206 527
rect 256 289 290 391
rect 444 289 478 391
rect 539 425 573 527
rect 628 289 662 391
rect 717 425 751 527
rect 35 561 69 731
rect 119 561 153 816
rect 214 561 248 663
rect 402 561 436 663
rect 486 561 520 663
rect 581 561 615 816
rect 675 561 709 663
rect 35 85 69 255
rect 119 0 153 255
rect 214 153 248 255
rect 298 153 332 255
rect 402 153 436 255
rect 486 153 520 255
rect 581 153 615 255
rect 675 0 709 255
rect 759 153 793 255
rect 397 357 478 391
rect 172 493 431 527
rect 673 425 751 459
rect 539 459 751 493
rect 29 85 69 119
rect 256 357 332 391
rect 77 357 153 391
rect 397 357 431 527
rect 673 425 707 493
rect 35 425 69 595
rect 298 357 332 459
rect 675 561 709 595
rect 119 357 153 391
rect 402 153 436 187
rect 214 561 248 595
rect 298 221 332 255
rect 628 289 662 323
rect 402 629 436 663
rect 759 221 793 255
rect 298 425 332 459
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
rect 675 561 709 595
rect 119 357 153 391
rect 402 153 436 187
rect 214 561 248 595
rect 298 221 332 255
rect 628 289 662 323
rect 402 629 436 663
rect 759 221 793 255
rect 298 425 332 459
rect 35 425 69 459
rect 35 221 69 255
<< metal1 >>
rect 0 -48 828 48
rect 0 768 828 864
rect 301 496 790 524
rect 405 632 790 660
rect 301 292 659 320
rect 259 326 336 354
rect 217 360 287 388
rect 122 156 433 184
rect 301 564 706 592
rect 122 632 329 660
rect 38 224 66 456
rect 301 428 329 524
rect 762 224 790 660
rect 217 360 245 592
rect 259 326 287 388
rect 301 224 329 354
rect 308 292 336 354
rect 122 156 150 660
rect 301 564 329 660
rect 663 555 721 601
rect 659 555 663 601
rect 107 351 165 397
rect 390 147 448 193
rect 382 147 390 193
rect 202 555 260 601
rect 286 215 344 261
rect 616 283 674 329
rect 612 283 616 329
rect 390 623 448 669
rect 747 215 805 261
rect 286 419 344 465
rect 23 419 81 465
rect 23 215 81 261
<< labels >>
flabel locali s 397 357 431 391 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 673 425 707 459 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel locali s 486 561 520 595 0 FreeSans 200 0 0 0 input_up
flabel locali s 256 289 290 323 0 FreeSans 200 0 0 0 sampled
flabel locali s 214 561 248 595 0 FreeSans 200 0 0 0 precharged
flabel locali s 214 153 248 187 0 FreeSans 200 0 0 0 evaluate_down
flabel locali s 77 289 111 323 0 FreeSans 200 0 0 0 output_bar
flabel locali s 486 153 520 187 0 FreeSans 200 0 0 0 output_clocked
flabel locali s 581 153 615 187 0 FreeSans 200 0 0 0 output_down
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
