magic
tech sky130A
magscale 1 2
timestamp 1797574680
<< checkpaint >>
rect -1260 2087 1996 2396
rect -1298 -999 2034 2087
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 827
<< pwell >>
rect 0 827 736 1088
rect 0 0 736 261
<< scnmos >>
rect 169 915 199 1041
rect 261 915 291 1041
rect 537 47 567 131
<< scpmos >>
rect 169 591 199 675
rect 445 591 475 691
rect 537 591 567 691
<< scpmoshvt >>
rect 537 413 567 497
<< nmoslvt >>
rect 169 47 199 131
rect 261 47 291 131
<< ndiff >>
rect 109 1021 169 1041
rect 109 987 121 1021
rect 155 987 169 1021
rect 109 915 169 987
rect 199 1021 261 1041
rect 199 987 213 1021
rect 247 987 261 1021
rect 199 915 261 987
rect 291 1021 351 1041
rect 291 987 305 1021
rect 339 987 351 1021
rect 291 915 351 987
rect 109 101 169 131
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 131
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 351 131
rect 291 67 305 101
rect 339 67 351 101
rect 291 47 351 67
rect 477 101 537 131
rect 477 67 489 101
rect 523 67 537 101
rect 477 47 537 67
rect 567 101 627 131
rect 567 67 581 101
rect 615 67 627 101
rect 567 47 627 67
<< pdiff >>
rect 109 645 169 675
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 259 675
rect 199 611 213 645
rect 247 611 259 645
rect 199 591 259 611
rect 385 645 445 691
rect 385 611 397 645
rect 431 611 445 645
rect 385 591 445 611
rect 475 645 537 691
rect 475 611 489 645
rect 523 611 537 645
rect 475 591 537 611
rect 567 645 627 691
rect 567 611 581 645
rect 615 611 627 645
rect 567 591 627 611
rect 477 477 537 497
rect 477 443 489 477
rect 523 443 537 477
rect 477 413 537 443
rect 567 477 627 497
rect 567 443 581 477
rect 615 443 627 477
rect 567 413 627 443
<< ndiffc >>
rect 121 987 155 1021
rect 213 987 247 1021
rect 305 987 339 1021
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 489 67 523 101
rect 581 67 615 101
<< pdiffc >>
rect 121 611 155 645
rect 213 611 247 645
rect 397 611 431 645
rect 489 611 523 645
rect 581 611 615 645
rect 489 443 523 477
rect 581 443 615 477
<< poly >>
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 169 883 199 915
rect 157 867 211 883
rect 157 833 167 867
rect 201 833 211 867
rect 157 817 211 833
rect 169 675 199 817
rect 261 797 291 915
rect 433 867 487 883
rect 433 833 443 867
rect 477 833 487 867
rect 433 817 487 833
rect 249 781 303 797
rect 249 747 259 781
rect 293 747 303 781
rect 249 731 303 747
rect 445 691 475 817
rect 525 781 579 797
rect 525 747 535 781
rect 569 747 579 781
rect 525 731 579 747
rect 537 691 567 731
rect 169 565 199 591
rect 445 565 475 591
rect 537 565 567 591
rect 537 497 567 523
rect 537 357 567 413
rect 249 341 303 357
rect 249 307 259 341
rect 293 307 303 341
rect 249 291 303 307
rect 525 341 579 357
rect 525 307 535 341
rect 569 307 579 341
rect 525 291 579 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 131 199 205
rect 261 131 291 291
rect 537 131 567 291
rect 169 21 199 47
rect 261 21 291 47
rect 537 21 567 47
<< polycont >>
rect 167 833 201 867
rect 443 833 477 867
rect 259 747 293 781
rect 535 747 569 781
rect 259 307 293 341
rect 535 307 569 341
rect 167 221 201 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 121 1021 155 1037
rect 213 1021 247 1071
rect 213 971 247 987
rect 305 1021 339 1037
rect 29 833 167 867
rect 201 833 217 867
rect 427 833 443 867
rect 477 833 493 867
rect 443 781 477 833
rect 247 747 259 781
rect 293 747 309 781
rect 443 747 489 781
rect 523 747 535 781
rect 569 747 585 781
rect 121 595 155 611
rect 213 645 247 661
rect 213 561 247 611
rect 397 595 431 611
rect 489 645 523 661
rect 489 561 523 611
rect 581 595 615 611
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 489 477 523 527
rect 489 427 523 443
rect 581 477 615 493
rect 213 307 259 341
rect 293 307 309 341
rect 523 307 535 341
rect 569 307 585 341
rect 213 289 247 307
rect 121 221 167 255
rect 201 221 217 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 51 247 67
rect 305 51 339 67
rect 489 51 523 67
rect 581 51 615 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 121 987 155 1003
rect 121 969 155 987
rect 305 987 339 1003
rect 305 969 339 987
rect 213 747 247 781
rect 489 747 523 781
rect 121 645 155 663
rect 121 629 155 645
rect 397 645 431 663
rect 397 629 431 645
rect 581 645 615 663
rect 581 629 615 645
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 581 443 615 459
rect 581 425 615 443
rect 489 307 523 341
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 489 101 523 119
rect 489 85 523 101
rect 581 101 615 119
rect 581 85 615 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 1105 736 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1040 736 1071
rect 106 960 112 1012
rect 164 960 170 1012
rect 290 960 296 1012
rect 348 960 354 1012
rect 382 960 388 1012
rect 440 960 446 1012
rect 106 824 112 876
rect 164 824 170 876
rect 106 663 170 824
rect 198 824 204 876
rect 256 824 262 876
rect 198 781 262 824
rect 198 747 213 781
rect 247 747 262 781
rect 198 741 262 747
rect 106 629 121 663
rect 155 629 170 663
rect 106 623 170 629
rect 382 663 446 960
rect 566 960 572 1012
rect 624 960 630 1012
rect 474 824 480 876
rect 532 824 538 876
rect 474 781 538 824
rect 474 747 489 781
rect 523 747 538 781
rect 474 741 538 747
rect 382 629 397 663
rect 431 629 446 663
rect 382 623 446 629
rect 566 663 630 960
rect 566 629 581 663
rect 615 629 630 663
rect 566 623 630 629
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 566 459 630 465
rect 566 425 581 459
rect 615 425 630 459
rect 474 341 538 347
rect 474 307 489 341
rect 523 307 538 341
rect 474 264 538 307
rect 474 212 480 264
rect 532 212 538 264
rect 566 196 630 425
rect 106 144 112 196
rect 164 144 170 196
rect 106 119 170 144
rect 566 144 572 196
rect 624 144 630 196
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 290 76 296 128
rect 348 76 354 128
rect 474 76 480 128
rect 532 76 538 128
rect 566 119 630 144
rect 566 85 581 119
rect 615 85 630 119
rect 566 79 630 85
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< via1 >>
rect 112 1003 164 1012
rect 112 969 121 1003
rect 121 969 155 1003
rect 155 969 164 1003
rect 112 960 164 969
rect 296 1003 348 1012
rect 296 969 305 1003
rect 305 969 339 1003
rect 339 969 348 1003
rect 296 960 348 969
rect 388 960 440 1012
rect 112 824 164 876
rect 204 824 256 876
rect 572 960 624 1012
rect 480 824 532 876
rect 480 212 532 264
rect 112 144 164 196
rect 572 144 624 196
rect 296 119 348 128
rect 296 85 305 119
rect 305 85 339 119
rect 339 85 348 119
rect 296 76 348 85
rect 480 119 532 128
rect 480 85 489 119
rect 489 85 523 119
rect 523 85 532 119
rect 480 76 532 85
<< metal2 >>
rect 106 1000 112 1012
rect 32 972 112 1000
rect 32 116 60 972
rect 106 960 112 972
rect 164 960 170 1012
rect 290 960 296 1012
rect 348 1000 354 1012
rect 382 1000 388 1012
rect 348 972 388 1000
rect 348 960 354 972
rect 382 960 388 972
rect 440 1000 446 1012
rect 566 1000 572 1012
rect 440 972 572 1000
rect 440 960 446 972
rect 566 960 572 972
rect 624 960 630 1012
rect 106 824 112 876
rect 164 864 170 876
rect 198 864 204 876
rect 164 836 204 864
rect 164 824 170 836
rect 198 824 204 836
rect 256 864 262 876
rect 474 864 480 876
rect 256 836 480 864
rect 256 824 262 836
rect 474 824 480 836
rect 532 824 538 876
rect 124 196 152 824
rect 474 212 480 264
rect 532 252 538 264
rect 584 252 612 960
rect 532 224 612 252
rect 532 212 538 224
rect 106 144 112 196
rect 164 184 170 196
rect 566 184 572 196
rect 164 156 572 184
rect 164 144 170 156
rect 566 144 572 156
rect 624 144 630 196
rect 290 116 296 128
rect 32 88 296 116
rect 290 76 296 88
rect 348 116 354 128
rect 474 116 480 128
rect 348 88 480 116
rect 348 76 354 88
rect 474 76 480 88
rect 532 76 538 128
<< labels >>
rlabel locali 121 221 201 255 0 E
port 1 nsew signal input
rlabel locali 213 307 293 341 0 CLK
port 2 nsew signal input
rlabel locali 29 833 217 867 0 CLR_B
port 3 nsew signal input
rlabel locali 305 969 339 987 0 Q
port 4 nsew signal output
rlabel metal1 0 496 736 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 6 nsew power bidirectional abutment
rlabel metal1 0 -48 736 48 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 0 1040 736 1136 0 VGND
port 7 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 8 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_LVTN 0 -38 387 203
string MASKHINTS_NSDM 0 885 736 1126 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 817
<< end >>
