magic
tech sky130A
magscale 1 2
timestamp 1797573378
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 0 1472 261
<< scnmos >>
rect 1181 47 1211 131
rect 1273 47 1303 131
<< scpmos >>
rect 353 388 383 497
rect 445 388 475 497
rect 537 388 567 497
rect 629 388 659 497
rect 813 388 843 497
<< scpmoshvt >>
rect 1181 413 1211 497
rect 1273 413 1303 497
<< nmoslvt >>
rect 169 47 199 174
rect 629 47 659 174
rect 813 47 843 174
rect 905 47 935 174
<< ndiff >>
rect 109 101 169 174
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 259 174
rect 199 67 213 101
rect 247 67 259 101
rect 199 47 259 67
rect 569 101 629 174
rect 569 67 581 101
rect 615 67 629 101
rect 569 47 629 67
rect 659 101 813 174
rect 659 67 673 101
rect 707 67 765 101
rect 799 67 813 101
rect 659 47 813 67
rect 843 101 905 174
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 995 174
rect 935 67 949 101
rect 983 67 995 101
rect 935 47 995 67
rect 1121 101 1181 131
rect 1121 67 1133 101
rect 1167 67 1181 101
rect 1121 47 1181 67
rect 1211 101 1273 131
rect 1211 67 1225 101
rect 1259 67 1273 101
rect 1211 47 1273 67
rect 1303 101 1363 131
rect 1303 67 1317 101
rect 1351 67 1363 101
rect 1303 47 1363 67
<< pdiff >>
rect 293 477 353 497
rect 293 443 305 477
rect 339 443 353 477
rect 293 388 353 443
rect 383 477 445 497
rect 383 443 397 477
rect 431 443 445 477
rect 383 388 445 443
rect 475 477 537 497
rect 475 443 489 477
rect 523 443 537 477
rect 475 388 537 443
rect 567 477 629 497
rect 567 443 581 477
rect 615 443 629 477
rect 567 388 629 443
rect 659 477 813 497
rect 659 443 673 477
rect 707 443 765 477
rect 799 443 813 477
rect 659 388 813 443
rect 843 477 903 497
rect 843 443 857 477
rect 891 443 903 477
rect 843 388 903 443
rect 1121 477 1181 497
rect 1121 443 1133 477
rect 1167 443 1181 477
rect 1121 413 1181 443
rect 1211 477 1273 497
rect 1211 443 1225 477
rect 1259 443 1273 477
rect 1211 413 1273 443
rect 1303 477 1363 497
rect 1303 443 1317 477
rect 1351 443 1363 477
rect 1303 413 1363 443
<< ndiffc >>
rect 121 67 155 101
rect 213 67 247 101
rect 581 67 615 101
rect 673 67 707 101
rect 765 67 799 101
rect 857 67 891 101
rect 949 67 983 101
rect 1133 67 1167 101
rect 1225 67 1259 101
rect 1317 67 1351 101
<< pdiffc >>
rect 305 443 339 477
rect 397 443 431 477
rect 489 443 523 477
rect 581 443 615 477
rect 673 443 707 477
rect 765 443 799 477
rect 857 443 891 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1317 443 1351 477
<< poly >>
rect 353 497 383 523
rect 445 497 475 523
rect 537 497 567 523
rect 629 497 659 523
rect 813 497 843 523
rect 1181 497 1211 523
rect 1273 497 1303 523
rect 353 357 383 388
rect 157 341 211 357
rect 157 307 167 341
rect 201 307 211 341
rect 157 291 211 307
rect 341 341 395 357
rect 341 307 351 341
rect 385 307 395 341
rect 341 291 395 307
rect 169 174 199 291
rect 445 271 475 388
rect 537 357 567 388
rect 525 341 579 357
rect 525 307 535 341
rect 569 307 579 341
rect 525 291 579 307
rect 629 271 659 388
rect 813 357 843 388
rect 801 341 855 357
rect 801 307 811 341
rect 845 307 855 341
rect 801 291 855 307
rect 433 255 487 271
rect 433 221 443 255
rect 477 221 487 255
rect 433 205 487 221
rect 617 255 671 271
rect 617 221 627 255
rect 661 221 671 255
rect 617 205 671 221
rect 629 174 659 205
rect 813 174 843 291
rect 1181 271 1211 413
rect 1273 357 1303 413
rect 1261 341 1315 357
rect 1261 307 1271 341
rect 1305 307 1315 341
rect 1261 291 1315 307
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 1169 255 1223 271
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1169 205 1223 221
rect 905 174 935 205
rect 1181 131 1211 205
rect 1273 131 1303 291
rect 169 21 199 47
rect 629 21 659 47
rect 813 21 843 47
rect 905 21 935 47
rect 1181 21 1211 47
rect 1273 21 1303 47
<< polycont >>
rect 167 307 201 341
rect 351 307 385 341
rect 535 307 569 341
rect 811 307 845 341
rect 443 221 477 255
rect 627 221 661 255
rect 1271 307 1305 341
rect 903 221 937 255
rect 1179 221 1213 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 305 477 339 493
rect 397 477 431 493
rect 489 477 523 527
rect 489 427 523 443
rect 581 477 615 493
rect 673 477 707 493
rect 765 477 799 493
rect 765 427 799 443
rect 857 477 891 493
rect 1133 477 1167 493
rect 1225 477 1259 527
rect 1225 427 1259 443
rect 1317 477 1351 493
rect 155 307 167 341
rect 201 307 351 341
rect 385 307 401 341
rect 523 307 535 341
rect 569 307 585 341
rect 765 307 811 341
rect 845 307 861 341
rect 1167 307 1271 341
rect 1305 307 1321 341
rect 765 289 799 307
rect 427 221 443 255
rect 477 221 489 255
rect 611 221 627 255
rect 661 221 673 255
rect 887 221 903 255
rect 937 221 949 255
rect 1163 221 1179 255
rect 1213 221 1317 255
rect 121 51 155 67
rect 213 51 247 67
rect 581 51 615 67
rect 673 101 707 117
rect 673 51 707 67
rect 765 51 799 67
rect 857 51 891 67
rect 949 101 983 117
rect 949 17 983 67
rect 1133 51 1167 67
rect 1225 51 1259 67
rect 1317 51 1351 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 305 443 339 459
rect 305 425 339 443
rect 397 443 431 459
rect 397 425 431 443
rect 581 443 615 459
rect 581 425 615 443
rect 673 443 707 459
rect 673 425 707 443
rect 857 443 891 459
rect 857 425 891 443
rect 1133 443 1167 459
rect 1133 425 1167 443
rect 1317 443 1351 459
rect 1317 425 1351 443
rect 121 307 155 341
rect 489 307 523 341
rect 1133 307 1167 341
rect 489 221 523 255
rect 673 221 707 255
rect 949 221 983 255
rect 1317 221 1351 255
rect 121 101 155 119
rect 121 85 155 101
rect 213 101 247 119
rect 213 85 247 101
rect 581 101 615 119
rect 581 85 615 101
rect 765 101 799 119
rect 765 85 799 101
rect 857 101 891 119
rect 857 85 891 101
rect 1133 101 1167 119
rect 1133 85 1167 101
rect 1225 101 1259 119
rect 1225 85 1259 101
rect 1317 101 1351 119
rect 1317 85 1351 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 561 1472 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 290 459 354 465
rect 290 425 305 459
rect 339 425 354 459
rect 198 348 204 400
rect 256 348 262 400
rect 106 341 170 347
rect 106 307 121 341
rect 155 307 170 341
rect 106 264 170 307
rect 106 212 112 264
rect 164 212 170 264
rect 106 76 112 128
rect 164 76 170 128
rect 198 119 262 348
rect 290 196 354 425
rect 290 144 296 196
rect 348 144 354 196
rect 382 459 446 465
rect 382 425 397 459
rect 431 425 446 459
rect 198 85 213 119
rect 247 85 262 119
rect 198 79 262 85
rect 382 128 446 425
rect 474 416 480 468
rect 532 416 538 468
rect 474 341 538 416
rect 474 307 489 341
rect 523 307 538 341
rect 474 255 538 307
rect 474 221 489 255
rect 523 221 538 255
rect 474 215 538 221
rect 566 459 630 465
rect 566 425 581 459
rect 615 425 630 459
rect 566 332 630 425
rect 658 459 722 465
rect 658 425 673 459
rect 707 425 722 459
rect 658 400 722 425
rect 658 348 664 400
rect 716 348 722 400
rect 842 459 906 465
rect 842 425 857 459
rect 891 425 906 459
rect 566 280 572 332
rect 624 280 630 332
rect 382 76 388 128
rect 440 76 446 128
rect 566 119 630 280
rect 658 212 664 264
rect 716 212 722 264
rect 842 196 906 425
rect 934 416 940 468
rect 992 416 998 468
rect 934 255 998 416
rect 934 221 949 255
rect 983 221 998 255
rect 934 215 998 221
rect 1118 459 1182 465
rect 1118 425 1133 459
rect 1167 425 1182 459
rect 1118 341 1182 425
rect 1118 332 1133 341
rect 1167 332 1182 341
rect 1118 280 1124 332
rect 1176 280 1182 332
rect 566 85 581 119
rect 615 85 630 119
rect 566 79 630 85
rect 750 144 756 196
rect 808 144 814 196
rect 750 119 814 144
rect 750 85 765 119
rect 799 85 814 119
rect 750 79 814 85
rect 842 144 848 196
rect 900 144 906 196
rect 842 119 906 144
rect 842 85 857 119
rect 891 85 906 119
rect 842 79 906 85
rect 1118 119 1182 280
rect 1302 459 1366 465
rect 1302 425 1317 459
rect 1351 425 1366 459
rect 1302 255 1366 425
rect 1302 221 1317 255
rect 1351 221 1366 255
rect 1118 85 1133 119
rect 1167 85 1182 119
rect 1118 79 1182 85
rect 1210 144 1216 196
rect 1268 144 1274 196
rect 1210 119 1274 144
rect 1210 85 1225 119
rect 1259 85 1274 119
rect 1210 79 1274 85
rect 1302 128 1366 221
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 0 17 1472 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< via1 >>
rect 204 348 256 400
rect 112 212 164 264
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 296 144 348 196
rect 480 416 532 468
rect 664 348 716 400
rect 572 280 624 332
rect 388 76 440 128
rect 664 255 716 264
rect 664 221 673 255
rect 673 221 707 255
rect 707 221 716 255
rect 664 212 716 221
rect 940 416 992 468
rect 1124 307 1133 332
rect 1133 307 1167 332
rect 1167 307 1176 332
rect 1124 280 1176 307
rect 756 144 808 196
rect 848 144 900 196
rect 1216 144 1268 196
rect 1308 119 1360 128
rect 1308 85 1317 119
rect 1317 85 1351 119
rect 1351 85 1360 119
rect 1308 76 1360 85
<< metal2 >>
rect 474 416 480 468
rect 532 456 538 468
rect 934 456 940 468
rect 532 428 940 456
rect 532 416 538 428
rect 934 416 940 428
rect 992 416 998 468
rect 198 348 204 400
rect 256 388 262 400
rect 658 388 664 400
rect 256 360 664 388
rect 256 348 262 360
rect 658 348 664 360
rect 716 348 722 400
rect 566 280 572 332
rect 624 320 630 332
rect 1118 320 1124 332
rect 624 292 1124 320
rect 624 280 630 292
rect 1118 280 1124 292
rect 1176 280 1182 332
rect 106 212 112 264
rect 164 252 170 264
rect 658 252 664 264
rect 164 224 664 252
rect 164 212 170 224
rect 658 212 664 224
rect 716 212 722 264
rect 290 144 296 196
rect 348 184 354 196
rect 750 184 756 196
rect 348 156 756 184
rect 348 144 354 156
rect 750 144 756 156
rect 808 144 814 196
rect 842 144 848 196
rect 900 184 906 196
rect 1210 184 1216 196
rect 900 156 1216 184
rect 900 144 906 156
rect 1210 144 1216 156
rect 1268 144 1274 196
rect 106 76 112 128
rect 164 116 170 128
rect 382 116 388 128
rect 164 88 388 116
rect 164 76 170 88
rect 382 76 388 88
rect 440 116 446 128
rect 1302 116 1308 128
rect 440 88 1308 116
rect 440 76 446 88
rect 1302 76 1308 88
rect 1360 76 1366 128
<< labels >>
rlabel locali 765 307 845 341 0 A
port 1 nsew signal input
rlabel locali 627 221 707 255 0 B
port 2 nsew signal input
rlabel locali 903 221 983 255 0 CLK
port 3 nsew clock input
rlabel locali 581 51 615 67 0 X
port 4 nsew signal output
rlabel locali 121 51 155 67 0 X_N
port 5 nsew signal output
rlabel metal1 0 496 1472 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 1472 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 1085 250 1472 544
string MASKHINTS_LVTN 0 -38 295 203 533 -38 1031 203
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
<< end >>
