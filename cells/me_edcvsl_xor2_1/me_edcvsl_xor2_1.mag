magic
tech sky130A
magscale 1 2
timestamp 1797574127
<< checkpaint >>
rect -1260 1842 3100 1852
rect -1298 -999 3138 1842
rect -1260 -1308 3100 -999
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 0 0 1840 261
<< scpmos >>
rect 629 393 659 497
rect 905 393 935 497
rect 1181 393 1211 497
rect 1273 393 1303 497
rect 1365 393 1395 497
rect 1457 393 1487 497
<< nmoslvt >>
rect 169 47 199 174
rect 261 47 291 174
rect 353 47 383 174
rect 445 47 475 174
rect 537 47 567 174
rect 629 47 659 174
rect 905 47 935 131
rect 997 47 1027 131
rect 1089 47 1119 131
rect 1181 47 1211 131
rect 1457 47 1487 131
<< ndiff >>
rect 109 101 169 174
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 174
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 353 174
rect 291 67 305 101
rect 339 67 353 101
rect 291 47 353 67
rect 383 101 445 174
rect 383 67 397 101
rect 431 67 445 101
rect 383 47 445 67
rect 475 101 537 174
rect 475 67 489 101
rect 523 67 537 101
rect 475 47 537 67
rect 567 101 629 174
rect 567 67 581 101
rect 615 67 629 101
rect 567 47 629 67
rect 659 101 719 174
rect 659 67 673 101
rect 707 67 719 101
rect 659 47 719 67
rect 845 101 905 131
rect 845 67 857 101
rect 891 67 905 101
rect 845 47 905 67
rect 935 101 997 131
rect 935 67 949 101
rect 983 67 997 101
rect 935 47 997 67
rect 1027 101 1089 131
rect 1027 67 1041 101
rect 1075 67 1089 101
rect 1027 47 1089 67
rect 1119 101 1181 131
rect 1119 67 1133 101
rect 1167 67 1181 101
rect 1119 47 1181 67
rect 1211 101 1271 131
rect 1211 67 1225 101
rect 1259 67 1271 101
rect 1211 47 1271 67
rect 1397 101 1457 131
rect 1397 67 1409 101
rect 1443 67 1457 101
rect 1397 47 1457 67
rect 1487 101 1547 131
rect 1487 67 1501 101
rect 1535 67 1547 101
rect 1487 47 1547 67
<< pdiff >>
rect 569 477 629 497
rect 569 443 581 477
rect 615 443 629 477
rect 569 393 629 443
rect 659 477 719 497
rect 659 443 673 477
rect 707 443 719 477
rect 659 393 719 443
rect 845 477 905 497
rect 845 443 857 477
rect 891 443 905 477
rect 845 393 905 443
rect 935 477 995 497
rect 935 443 949 477
rect 983 443 995 477
rect 935 393 995 443
rect 1121 477 1181 497
rect 1121 443 1133 477
rect 1167 443 1181 477
rect 1121 393 1181 443
rect 1211 477 1273 497
rect 1211 443 1225 477
rect 1259 443 1273 477
rect 1211 393 1273 443
rect 1303 477 1365 497
rect 1303 443 1317 477
rect 1351 443 1365 477
rect 1303 393 1365 443
rect 1395 477 1457 497
rect 1395 443 1409 477
rect 1443 443 1457 477
rect 1395 393 1457 443
rect 1487 477 1547 497
rect 1487 443 1501 477
rect 1535 443 1547 477
rect 1487 393 1547 443
<< ndiffc >>
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 397 67 431 101
rect 489 67 523 101
rect 581 67 615 101
rect 673 67 707 101
rect 857 67 891 101
rect 949 67 983 101
rect 1041 67 1075 101
rect 1133 67 1167 101
rect 1225 67 1259 101
rect 1409 67 1443 101
rect 1501 67 1535 101
<< pdiffc >>
rect 581 443 615 477
rect 673 443 707 477
rect 857 443 891 477
rect 949 443 983 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1317 443 1351 477
rect 1409 443 1443 477
rect 1501 443 1535 477
<< poly >>
rect 629 497 659 523
rect 905 497 935 523
rect 1181 497 1211 523
rect 1273 497 1303 523
rect 1365 497 1395 523
rect 1457 497 1487 523
rect 629 357 659 393
rect 905 357 935 393
rect 249 341 303 357
rect 249 307 259 341
rect 293 307 303 341
rect 249 291 303 307
rect 433 341 487 357
rect 433 307 443 341
rect 477 307 487 341
rect 433 291 487 307
rect 617 341 671 357
rect 617 307 627 341
rect 661 307 671 341
rect 617 291 671 307
rect 893 341 947 357
rect 893 307 903 341
rect 937 307 947 341
rect 893 291 947 307
rect 1077 341 1131 357
rect 1077 307 1087 341
rect 1121 307 1131 341
rect 1077 291 1131 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 174 199 205
rect 261 174 291 291
rect 341 255 395 271
rect 341 221 351 255
rect 385 221 395 255
rect 341 205 395 221
rect 353 174 383 205
rect 445 174 475 291
rect 525 255 579 271
rect 525 221 535 255
rect 569 221 579 255
rect 525 205 579 221
rect 537 174 567 205
rect 629 174 659 291
rect 905 131 935 291
rect 985 255 1039 271
rect 985 221 995 255
rect 1029 221 1039 255
rect 985 205 1039 221
rect 997 131 1027 205
rect 1089 131 1119 291
rect 1181 271 1211 393
rect 1273 357 1303 393
rect 1261 341 1315 357
rect 1261 307 1271 341
rect 1305 307 1315 341
rect 1261 291 1315 307
rect 1365 271 1395 393
rect 1457 357 1487 393
rect 1445 341 1499 357
rect 1445 307 1455 341
rect 1489 307 1499 341
rect 1445 291 1499 307
rect 1169 255 1223 271
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1169 205 1223 221
rect 1353 255 1407 271
rect 1353 221 1363 255
rect 1397 221 1407 255
rect 1353 205 1407 221
rect 1181 131 1211 205
rect 1457 131 1487 291
rect 169 21 199 47
rect 261 21 291 47
rect 353 21 383 47
rect 445 21 475 47
rect 537 21 567 47
rect 629 21 659 47
rect 905 21 935 47
rect 997 21 1027 47
rect 1089 21 1119 47
rect 1181 21 1211 47
rect 1457 21 1487 47
<< polycont >>
rect 259 307 293 341
rect 443 307 477 341
rect 627 307 661 341
rect 903 307 937 341
rect 1087 307 1121 341
rect 167 221 201 255
rect 351 221 385 255
rect 535 221 569 255
rect 995 221 1029 255
rect 1271 307 1305 341
rect 1455 307 1489 341
rect 1179 221 1213 255
rect 1363 221 1397 255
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
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 581 477 615 527
rect 581 427 615 443
rect 673 477 707 493
rect 857 477 891 493
rect 949 477 983 527
rect 949 427 983 443
rect 1133 477 1167 527
rect 1133 427 1167 443
rect 1225 477 1259 493
rect 1317 477 1351 527
rect 1317 427 1351 443
rect 1409 477 1443 493
rect 1501 477 1535 527
rect 1501 427 1535 443
rect 247 307 259 341
rect 293 307 309 341
rect 427 307 443 341
rect 477 307 581 341
rect 615 307 627 341
rect 661 307 677 341
rect 887 307 903 341
rect 937 307 949 341
rect 1071 307 1087 341
rect 1121 307 1133 341
rect 1167 307 1271 341
rect 1305 307 1351 341
rect 1439 307 1455 341
rect 1489 307 1501 341
rect 581 289 615 307
rect 949 289 983 307
rect 1317 255 1351 307
rect 155 221 167 255
rect 201 221 217 255
rect 335 221 351 255
rect 385 221 397 255
rect 523 221 535 255
rect 569 221 585 255
rect 983 221 995 255
rect 1029 221 1045 255
rect 1167 221 1179 255
rect 1213 221 1229 255
rect 1317 221 1363 255
rect 1397 221 1413 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 51 247 67
rect 305 51 339 67
rect 397 101 431 117
rect 397 51 431 67
rect 489 51 523 67
rect 581 101 615 117
rect 581 17 615 67
rect 673 51 707 67
rect 857 51 891 67
rect 949 101 983 117
rect 949 17 983 67
rect 1041 101 1075 117
rect 1041 51 1075 67
rect 1133 101 1167 117
rect 1133 51 1167 67
rect 1225 51 1259 67
rect 1409 51 1443 67
rect 1501 51 1535 67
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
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
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 673 443 707 459
rect 673 425 707 443
rect 857 443 891 459
rect 857 425 891 443
rect 1225 443 1259 459
rect 1225 425 1259 443
rect 1409 443 1443 459
rect 1409 425 1443 443
rect 213 307 247 341
rect 581 307 615 341
rect 949 307 983 341
rect 1133 307 1167 341
rect 1501 307 1535 341
rect 121 221 155 255
rect 397 221 431 255
rect 489 221 523 255
rect 949 221 983 255
rect 1133 221 1167 255
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 489 101 523 119
rect 489 85 523 101
rect 673 101 707 119
rect 673 85 707 101
rect 857 101 891 119
rect 857 85 891 101
rect 1225 101 1259 119
rect 1225 85 1259 101
rect 1409 101 1443 119
rect 1409 85 1443 101
rect 1501 101 1535 119
rect 1501 85 1535 101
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
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
<< metal1 >>
rect 0 561 1840 592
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
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 0 496 1840 527
rect 198 416 204 468
rect 256 416 262 468
rect 198 341 262 416
rect 658 459 722 465
rect 658 425 673 459
rect 707 425 722 459
rect 106 280 112 332
rect 164 280 170 332
rect 198 307 213 341
rect 247 307 262 341
rect 198 301 262 307
rect 474 348 480 400
rect 532 348 538 400
rect 106 255 170 280
rect 106 221 121 255
rect 155 221 170 255
rect 106 215 170 221
rect 290 212 296 264
rect 348 212 354 264
rect 106 76 112 128
rect 164 76 170 128
rect 290 119 354 212
rect 382 255 446 261
rect 382 221 397 255
rect 431 221 446 255
rect 382 196 446 221
rect 474 255 538 348
rect 474 221 489 255
rect 523 221 538 255
rect 474 215 538 221
rect 566 341 630 347
rect 566 307 581 341
rect 615 307 630 341
rect 382 144 388 196
rect 440 144 446 196
rect 566 128 630 307
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 474 76 480 128
rect 532 76 538 128
rect 566 76 572 128
rect 624 76 630 128
rect 658 332 722 425
rect 658 280 664 332
rect 716 280 722 332
rect 658 119 722 280
rect 658 85 673 119
rect 707 85 722 119
rect 658 79 722 85
rect 842 459 906 465
rect 842 425 857 459
rect 891 425 906 459
rect 842 196 906 425
rect 934 416 940 468
rect 992 416 998 468
rect 934 341 998 416
rect 1210 459 1274 465
rect 1210 425 1225 459
rect 1259 425 1274 459
rect 1210 400 1274 425
rect 934 307 949 341
rect 983 307 998 341
rect 934 301 998 307
rect 1118 348 1124 400
rect 1176 348 1182 400
rect 1118 341 1182 348
rect 1118 307 1133 341
rect 1167 307 1182 341
rect 1118 301 1182 307
rect 1210 348 1216 400
rect 1268 348 1274 400
rect 934 212 940 264
rect 992 212 998 264
rect 1118 255 1182 261
rect 1118 221 1133 255
rect 1167 221 1182 255
rect 842 144 848 196
rect 900 144 906 196
rect 1118 196 1182 221
rect 1118 144 1124 196
rect 1176 144 1182 196
rect 842 119 906 144
rect 842 85 857 119
rect 891 85 906 119
rect 842 79 906 85
rect 1210 119 1274 348
rect 1210 85 1225 119
rect 1259 85 1274 119
rect 1210 79 1274 85
rect 1394 459 1458 465
rect 1394 425 1409 459
rect 1443 425 1458 459
rect 1394 196 1458 425
rect 1486 348 1492 400
rect 1544 348 1550 400
rect 1486 341 1550 348
rect 1486 307 1501 341
rect 1535 307 1550 341
rect 1486 301 1550 307
rect 1394 144 1400 196
rect 1452 144 1458 196
rect 1394 119 1458 144
rect 1394 85 1409 119
rect 1443 85 1458 119
rect 1394 79 1458 85
rect 1486 212 1492 264
rect 1544 212 1550 264
rect 1486 119 1550 212
rect 1486 85 1501 119
rect 1535 85 1550 119
rect 1486 79 1550 85
rect 1670 76 1676 128
rect 1728 76 1734 128
rect 0 17 1840 48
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 0 -48 1840 -17
<< via1 >>
rect 204 416 256 468
rect 112 280 164 332
rect 480 348 532 400
rect 296 212 348 264
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 388 144 440 196
rect 480 119 532 128
rect 480 85 489 119
rect 489 85 523 119
rect 523 85 532 119
rect 480 76 532 85
rect 572 76 624 128
rect 664 280 716 332
rect 940 416 992 468
rect 1124 348 1176 400
rect 1216 348 1268 400
rect 940 255 992 264
rect 940 221 949 255
rect 949 221 983 255
rect 983 221 992 255
rect 940 212 992 221
rect 848 144 900 196
rect 1124 144 1176 196
rect 1492 348 1544 400
rect 1400 144 1452 196
rect 1492 212 1544 264
rect 1676 76 1728 128
<< metal2 >>
rect 198 416 204 468
rect 256 456 262 468
rect 934 456 940 468
rect 256 428 940 456
rect 256 416 262 428
rect 934 416 940 428
rect 992 416 998 468
rect 474 348 480 400
rect 532 388 538 400
rect 1118 388 1124 400
rect 532 360 1124 388
rect 532 348 538 360
rect 1118 348 1124 360
rect 1176 348 1182 400
rect 1210 348 1216 400
rect 1268 388 1274 400
rect 1486 388 1492 400
rect 1268 360 1492 388
rect 1268 348 1274 360
rect 1486 348 1492 360
rect 1544 348 1550 400
rect 106 280 112 332
rect 164 320 170 332
rect 658 320 664 332
rect 164 292 664 320
rect 164 280 170 292
rect 658 280 664 292
rect 716 280 722 332
rect 290 212 296 264
rect 348 252 354 264
rect 934 252 940 264
rect 348 224 940 252
rect 348 212 354 224
rect 934 212 940 224
rect 992 252 998 264
rect 1486 252 1492 264
rect 992 224 1492 252
rect 992 212 998 224
rect 1486 212 1492 224
rect 1544 212 1550 264
rect 382 144 388 196
rect 440 184 446 196
rect 842 184 848 196
rect 440 156 848 184
rect 440 144 446 156
rect 842 144 848 156
rect 900 144 906 196
rect 1118 144 1124 196
rect 1176 184 1182 196
rect 1394 184 1400 196
rect 1176 156 1400 184
rect 1176 144 1182 156
rect 1394 144 1400 156
rect 1452 144 1458 196
rect 106 76 112 128
rect 164 116 170 128
rect 474 116 480 128
rect 164 88 480 116
rect 164 76 170 88
rect 474 76 480 88
rect 532 76 538 128
rect 566 76 572 128
rect 624 116 630 128
rect 1670 116 1676 128
rect 624 88 1676 116
rect 624 76 630 88
rect 1670 76 1676 88
rect 1728 76 1734 128
<< labels >>
rlabel locali 903 307 983 341 0 A
port 1 nsew signal input
rlabel locali 427 307 677 341 0 B
port 2 nsew signal input
rlabel locali 489 221 569 255 0 CLK
port 3 nsew clock input
rlabel locali 1225 51 1259 67 0 X
port 4 nsew signal output
rlabel locali 1409 51 1443 67 0 X_N
port 5 nsew signal output
rlabel metal1 0 496 1840 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 1840 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1840 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 1840 203
string MASKHINTS_NSDM 0 -38 1840 203
string MASKHINTS_PSDM 0 271 1840 582
<< end >>
