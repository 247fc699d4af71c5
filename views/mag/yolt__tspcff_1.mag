magic
# Written by yolt cell
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 353 866 854
<< pdiff >>
rect 27 557 161 641
rect 111 557 245 641
rect 383 557 517 641
rect 467 557 601 641
rect 655 557 789 757
<< ndiff >>
rect 27 153 161 237
rect 111 153 245 237
rect 195 153 329 237
rect 383 153 517 237
rect 467 153 601 237
rect 655 107 789 237
<< poly >>
rect 79 531 109 667
rect 79 340 109 531
rect 79 127 109 263
rect 79 263 109 340
rect 67 307 121 373
rect 163 531 193 667
rect 163 476 193 531
rect 163 127 193 263
rect 163 263 193 476
rect 151 443 205 509
rect 247 127 277 263
rect 247 263 277 340
rect 235 307 289 373
rect 435 531 465 667
rect 435 340 465 531
rect 435 127 465 263
rect 435 263 465 340
rect 423 307 477 373
rect 519 531 549 667
rect 519 476 549 531
rect 519 127 549 263
rect 519 263 549 476
rect 507 443 561 509
rect 707 531 737 783
rect 707 340 737 531
rect 707 81 737 263
rect 707 263 737 340
rect 695 307 749 373
<< scpmoshvt >>
rect 79 557 109 641
rect 163 557 193 641
rect 435 557 465 641
rect 519 557 549 641
rect 707 557 737 757
<< scnmos >>
rect 79 153 109 237
rect 163 153 193 237
rect 247 153 277 237
rect 435 153 465 237
rect 519 153 549 237
rect 707 107 737 237
<< polycont >>
rect 77 323 111 357
rect 161 459 195 493
rect 245 323 279 357
rect 433 323 467 357
rect 517 459 551 493
rect 705 323 739 357
<< pdiffc >>
rect 35 595 69 629
rect 119 595 153 629
rect 203 595 237 629
rect 391 595 425 629
rect 475 595 509 629
rect 559 595 593 629
rect 663 629 697 663
rect 663 697 697 731
rect 747 595 781 629
rect 747 663 781 697
<< ndiffc >>
rect 35 187 69 221
rect 119 187 153 221
rect 203 187 237 221
rect 287 187 321 221
rect 391 187 425 221
rect 475 187 509 221
rect 559 187 593 221
rect 663 119 697 153
rect 663 187 697 221
rect 747 119 781 153
rect 747 187 781 221
<< locali >>
rect 0 -17 828 17
rect 0 799 828 833
rect 77 289 111 391
rect 161 425 195 527
rect 245 289 279 391
rect 433 289 467 391
rect 517 425 551 527
rect 705 289 739 391
rect 35 561 69 816
rect 119 561 153 663
rect 203 561 237 663
rect 391 561 425 663
rect 475 561 509 816
rect 559 561 593 663
rect 663 595 697 816
rect 747 561 781 731
rect 35 153 69 255
rect 119 0 153 255
rect 203 153 237 255
rect 287 153 321 255
rect 391 153 425 255
rect 475 153 509 255
rect 559 0 593 255
rect 663 0 697 255
rect 747 85 781 255
rect 121 493 195 527
rect 29 357 111 391
rect 747 425 799 459
rect 161 289 279 323
rect 203 561 279 595
rect 348 493 551 527
rect 673 357 739 391
rect 161 391 195 459
rect 747 425 781 595
rect 245 357 279 595
rect 348 289 382 527
rect 391 493 425 595
rect 559 561 593 595
rect 673 357 707 391
rect 391 187 425 221
rect 348 289 382 323
rect 287 187 321 221
rect 161 289 195 323
rect 35 187 69 221
rect 161 391 195 425
rect 433 357 467 391
rect 765 425 799 459
rect 747 221 781 255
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
rect 559 561 593 595
rect 673 357 707 391
rect 391 187 425 221
rect 348 289 382 323
rect 287 187 321 221
rect 161 289 195 323
rect 35 187 69 221
rect 161 391 195 425
rect 433 357 467 391
rect 765 425 799 459
rect 747 221 781 255
<< metal1 >>
rect 0 -48 828 48
rect 0 768 828 864
rect 164 360 464 388
rect 750 292 796 320
rect 38 224 108 252
rect 80 292 192 320
rect 290 292 379 320
rect 394 224 464 252
rect 436 292 548 320
rect 520 360 704 388
rect 164 360 192 422
rect 750 224 778 320
rect 768 292 796 456
rect 38 190 66 252
rect 80 224 108 320
rect 290 190 318 320
rect 394 190 422 252
rect 436 224 464 320
rect 520 292 548 388
rect 562 360 590 592
rect 547 555 605 601
rect 661 351 719 397
rect 653 351 661 397
rect 379 181 437 227
rect 336 283 394 329
rect 318 283 336 329
rect 275 181 333 227
rect 149 283 207 329
rect 23 181 81 227
rect 149 385 207 431
rect 421 351 479 397
rect 753 419 811 465
rect 735 215 793 261
<< labels >>
flabel locali s 121 493 155 527 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 29 357 63 391 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 765 425 799 459 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel locali s 119 561 153 595 0 FreeSans 200 0 0 0 input_up
flabel locali s 35 153 69 187 0 FreeSans 200 0 0 0 sampled
flabel locali s 287 153 321 187 0 FreeSans 200 0 0 0 precharged
flabel locali s 203 153 237 187 0 FreeSans 200 0 0 0 evaluate_down
flabel locali s 391 153 425 187 0 FreeSans 200 0 0 0 output_bar
flabel locali s 475 153 509 187 0 FreeSans 200 0 0 0 output_down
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
