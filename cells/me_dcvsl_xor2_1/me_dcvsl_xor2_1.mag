magic
tech sky130A
magscale 1 2
timestamp 1797573384
<< checkpaint >>
rect -1260 1842 2824 1852
rect -1298 -999 2862 1842
rect -1260 -1308 2824 -999
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 0 1564 261
<< scpmos >>
rect 169 393 199 497
rect 261 393 291 497
rect 997 413 1027 497
rect 1089 413 1119 497
rect 1181 413 1211 497
rect 1273 413 1303 497
<< nmoslvt >>
rect 169 47 199 131
rect 261 47 291 131
rect 537 47 567 147
rect 629 47 659 147
rect 721 47 751 147
rect 813 47 843 147
rect 905 47 935 147
rect 997 47 1027 147
rect 1273 47 1303 147
rect 1365 47 1395 147
<< ndiff >>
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
rect 477 101 537 147
rect 477 67 489 101
rect 523 67 537 101
rect 477 47 537 67
rect 567 101 629 147
rect 567 67 581 101
rect 615 67 629 101
rect 567 47 629 67
rect 659 101 721 147
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 147
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 905 147
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 997 147
rect 935 67 949 101
rect 983 67 997 101
rect 935 47 997 67
rect 1027 101 1273 147
rect 1027 67 1041 101
rect 1075 67 1133 101
rect 1167 67 1225 101
rect 1259 67 1273 101
rect 1027 47 1273 67
rect 1303 101 1365 147
rect 1303 67 1317 101
rect 1351 67 1365 101
rect 1303 47 1365 67
rect 1395 101 1455 147
rect 1395 67 1409 101
rect 1443 67 1455 101
rect 1395 47 1455 67
<< pdiff >>
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 393 169 443
rect 199 477 261 497
rect 199 443 213 477
rect 247 443 261 477
rect 199 393 261 443
rect 291 477 351 497
rect 291 443 305 477
rect 339 443 351 477
rect 291 393 351 443
rect 937 477 997 497
rect 937 443 949 477
rect 983 443 997 477
rect 937 413 997 443
rect 1027 477 1089 497
rect 1027 443 1041 477
rect 1075 443 1089 477
rect 1027 413 1089 443
rect 1119 477 1181 497
rect 1119 443 1133 477
rect 1167 443 1181 477
rect 1119 413 1181 443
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
rect 305 67 339 101
rect 489 67 523 101
rect 581 67 615 101
rect 673 67 707 101
rect 765 67 799 101
rect 857 67 891 101
rect 949 67 983 101
rect 1041 67 1075 101
rect 1133 67 1167 101
rect 1225 67 1259 101
rect 1317 67 1351 101
rect 1409 67 1443 101
<< pdiffc >>
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 949 443 983 477
rect 1041 443 1075 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1317 443 1351 477
<< poly >>
rect 169 497 199 523
rect 261 497 291 523
rect 997 497 1027 523
rect 1089 497 1119 523
rect 1181 497 1211 523
rect 1273 497 1303 523
rect 169 271 199 393
rect 261 357 291 393
rect 997 357 1027 413
rect 249 341 303 357
rect 249 307 259 341
rect 293 307 303 341
rect 249 291 303 307
rect 617 341 671 357
rect 617 307 627 341
rect 661 307 671 341
rect 617 291 671 307
rect 801 341 855 357
rect 801 307 811 341
rect 845 307 855 341
rect 801 291 855 307
rect 985 341 1039 357
rect 985 307 995 341
rect 1029 307 1039 341
rect 985 291 1039 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 131 199 205
rect 261 131 291 291
rect 525 255 579 271
rect 525 221 535 255
rect 569 221 579 255
rect 525 205 579 221
rect 537 147 567 205
rect 629 147 659 291
rect 709 255 763 271
rect 709 221 719 255
rect 753 221 763 255
rect 709 205 763 221
rect 721 147 751 205
rect 813 147 843 291
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 905 147 935 205
rect 997 147 1027 291
rect 1089 271 1119 413
rect 1181 357 1211 413
rect 1169 341 1223 357
rect 1169 307 1179 341
rect 1213 307 1223 341
rect 1169 291 1223 307
rect 1273 271 1303 413
rect 1353 341 1407 357
rect 1353 307 1363 341
rect 1397 307 1407 341
rect 1353 291 1407 307
rect 1077 255 1131 271
rect 1077 221 1087 255
rect 1121 221 1131 255
rect 1077 205 1131 221
rect 1261 255 1315 271
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1261 205 1315 221
rect 1273 147 1303 205
rect 1365 147 1395 291
rect 169 21 199 47
rect 261 21 291 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 905 21 935 47
rect 997 21 1027 47
rect 1273 21 1303 47
rect 1365 21 1395 47
<< polycont >>
rect 259 307 293 341
rect 627 307 661 341
rect 811 307 845 341
rect 995 307 1029 341
rect 167 221 201 255
rect 535 221 569 255
rect 719 221 753 255
rect 903 221 937 255
rect 1179 307 1213 341
rect 1363 307 1397 341
rect 1087 221 1121 255
rect 1271 221 1305 255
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
rect 1535 527 1564 561
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 305 477 339 493
rect 949 477 983 527
rect 949 427 983 443
rect 1041 477 1075 493
rect 1133 477 1167 527
rect 1133 427 1167 443
rect 1225 477 1259 493
rect 1317 477 1351 527
rect 1317 427 1351 443
rect 247 307 259 341
rect 293 307 309 341
rect 611 307 627 341
rect 661 307 673 341
rect 707 307 811 341
rect 845 307 861 341
rect 983 307 995 341
rect 1029 307 1045 341
rect 1167 307 1179 341
rect 1213 307 1229 341
rect 1351 307 1363 341
rect 1397 307 1413 341
rect 213 289 247 307
rect 151 221 167 255
rect 201 221 213 255
rect 523 221 535 255
rect 569 221 719 255
rect 753 221 769 255
rect 891 221 903 255
rect 937 221 953 255
rect 1075 221 1087 255
rect 1121 221 1137 255
rect 1255 221 1271 255
rect 1305 221 1317 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 305 51 339 67
rect 489 51 523 67
rect 581 51 615 67
rect 673 51 707 67
rect 765 51 799 67
rect 857 51 891 67
rect 949 101 983 117
rect 949 51 983 67
rect 1041 101 1075 117
rect 1041 17 1075 67
rect 1133 101 1167 117
rect 1133 17 1167 67
rect 1225 101 1259 117
rect 1225 17 1259 67
rect 1317 101 1351 117
rect 1317 51 1351 67
rect 1409 51 1443 67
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
rect 1535 -17 1564 17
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
rect 121 443 155 459
rect 121 425 155 443
rect 305 443 339 459
rect 305 425 339 443
rect 1041 443 1075 459
rect 1041 425 1075 443
rect 1225 443 1259 459
rect 1225 425 1259 443
rect 213 307 247 341
rect 673 307 707 341
rect 949 307 983 341
rect 1133 307 1167 341
rect 1317 307 1351 341
rect 213 221 247 255
rect 489 221 523 255
rect 857 221 891 255
rect 1041 221 1075 255
rect 1317 221 1351 255
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 489 101 523 119
rect 489 85 523 101
rect 581 101 615 119
rect 581 85 615 101
rect 673 101 707 119
rect 673 85 707 101
rect 765 101 799 119
rect 765 85 799 101
rect 857 101 891 119
rect 857 85 891 101
rect 1409 101 1443 119
rect 1409 85 1443 101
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
<< metal1 >>
rect 0 561 1564 592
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
rect 1535 527 1564 561
rect 0 496 1564 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 400 170 425
rect 106 348 112 400
rect 164 348 170 400
rect 106 119 170 348
rect 198 416 204 468
rect 256 416 262 468
rect 198 341 262 416
rect 198 307 213 341
rect 247 307 262 341
rect 198 301 262 307
rect 290 459 354 465
rect 290 425 305 459
rect 339 425 354 459
rect 290 332 354 425
rect 290 280 296 332
rect 348 280 354 332
rect 198 212 204 264
rect 256 212 262 264
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 290 119 354 280
rect 474 416 480 468
rect 532 416 538 468
rect 474 255 538 416
rect 474 221 489 255
rect 523 221 538 255
rect 474 215 538 221
rect 566 416 572 468
rect 624 416 630 468
rect 1026 416 1032 468
rect 1084 416 1090 468
rect 1118 416 1124 468
rect 1176 416 1182 468
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 474 76 480 128
rect 532 76 538 128
rect 566 119 630 416
rect 658 341 722 347
rect 658 332 673 341
rect 707 332 722 341
rect 934 341 998 347
rect 658 280 664 332
rect 716 280 722 332
rect 750 280 756 332
rect 808 280 814 332
rect 566 85 581 119
rect 615 85 630 119
rect 566 79 630 85
rect 658 144 664 196
rect 716 144 722 196
rect 658 119 722 144
rect 658 85 673 119
rect 707 85 722 119
rect 658 79 722 85
rect 750 119 814 280
rect 934 307 949 341
rect 983 307 998 341
rect 1118 341 1182 416
rect 842 212 848 264
rect 900 212 906 264
rect 934 128 998 307
rect 1026 280 1032 332
rect 1084 280 1090 332
rect 1118 307 1133 341
rect 1167 307 1182 341
rect 1118 301 1182 307
rect 1210 459 1274 465
rect 1210 425 1225 459
rect 1259 425 1274 459
rect 1210 332 1274 425
rect 1210 280 1216 332
rect 1268 280 1274 332
rect 1302 348 1308 400
rect 1360 348 1366 400
rect 1302 341 1366 348
rect 1302 307 1317 341
rect 1351 307 1366 341
rect 1302 301 1366 307
rect 1026 255 1090 280
rect 1026 221 1041 255
rect 1075 221 1090 255
rect 1026 215 1090 221
rect 1302 255 1366 261
rect 1302 221 1317 255
rect 1351 221 1366 255
rect 750 85 765 119
rect 799 85 814 119
rect 750 79 814 85
rect 842 76 848 128
rect 900 76 906 128
rect 934 76 940 128
rect 992 76 998 128
rect 1302 128 1366 221
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 1394 144 1400 196
rect 1452 144 1458 196
rect 1394 119 1458 144
rect 1394 85 1409 119
rect 1443 85 1458 119
rect 1394 79 1458 85
rect 0 17 1564 48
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
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< via1 >>
rect 112 348 164 400
rect 204 416 256 468
rect 296 280 348 332
rect 204 255 256 264
rect 204 221 213 255
rect 213 221 247 255
rect 247 221 256 255
rect 204 212 256 221
rect 480 416 532 468
rect 572 416 624 468
rect 1032 459 1084 468
rect 1032 425 1041 459
rect 1041 425 1075 459
rect 1075 425 1084 459
rect 1032 416 1084 425
rect 1124 416 1176 468
rect 480 119 532 128
rect 480 85 489 119
rect 489 85 523 119
rect 523 85 532 119
rect 480 76 532 85
rect 664 307 673 332
rect 673 307 707 332
rect 707 307 716 332
rect 664 280 716 307
rect 756 280 808 332
rect 664 144 716 196
rect 848 255 900 264
rect 848 221 857 255
rect 857 221 891 255
rect 891 221 900 255
rect 848 212 900 221
rect 1032 280 1084 332
rect 1216 280 1268 332
rect 1308 348 1360 400
rect 848 119 900 128
rect 848 85 857 119
rect 857 85 891 119
rect 891 85 900 119
rect 848 76 900 85
rect 940 76 992 128
rect 1308 76 1360 128
rect 1400 144 1452 196
<< metal2 >>
rect 198 416 204 468
rect 256 456 262 468
rect 474 456 480 468
rect 256 428 480 456
rect 256 416 262 428
rect 474 416 480 428
rect 532 416 538 468
rect 566 416 572 468
rect 624 456 630 468
rect 1026 456 1032 468
rect 624 428 1032 456
rect 624 416 630 428
rect 1026 416 1032 428
rect 1084 456 1090 468
rect 1118 456 1124 468
rect 1084 428 1124 456
rect 1084 416 1090 428
rect 1118 416 1124 428
rect 1176 416 1182 468
rect 106 348 112 400
rect 164 388 170 400
rect 1302 388 1308 400
rect 164 360 1308 388
rect 164 348 170 360
rect 1302 348 1308 360
rect 1360 348 1366 400
rect 290 280 296 332
rect 348 320 354 332
rect 658 320 664 332
rect 348 292 664 320
rect 348 280 354 292
rect 658 280 664 292
rect 716 280 722 332
rect 750 280 756 332
rect 808 320 814 332
rect 1026 320 1032 332
rect 808 292 1032 320
rect 808 280 814 292
rect 1026 280 1032 292
rect 1084 320 1090 332
rect 1210 320 1216 332
rect 1084 292 1216 320
rect 1084 280 1090 292
rect 1210 280 1216 292
rect 1268 280 1274 332
rect 198 212 204 264
rect 256 252 262 264
rect 842 252 848 264
rect 256 224 848 252
rect 256 212 262 224
rect 842 212 848 224
rect 900 212 906 264
rect 658 144 664 196
rect 716 184 722 196
rect 1394 184 1400 196
rect 716 156 1400 184
rect 716 144 722 156
rect 1394 144 1400 156
rect 1452 144 1458 196
rect 474 76 480 128
rect 532 116 538 128
rect 842 116 848 128
rect 532 88 848 116
rect 532 76 538 88
rect 842 76 848 88
rect 900 76 906 128
rect 934 76 940 128
rect 992 116 998 128
rect 1302 116 1308 128
rect 992 88 1308 116
rect 992 76 998 88
rect 1302 76 1308 88
rect 1360 76 1366 128
<< labels >>
rlabel locali 167 221 247 255 0 A
port 1 nsew signal input
rlabel locali 213 307 293 341 0 B
port 2 nsew signal input
rlabel locali 1271 221 1351 255 0 CLK
port 3 nsew clock input
rlabel locali 581 51 615 67 0 X
port 4 nsew signal output
rlabel locali 765 51 799 67 0 X_N
port 5 nsew signal output
rlabel metal1 0 496 1564 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 1564 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 1564 203
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
<< end >>
