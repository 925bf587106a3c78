magic
tech sky130A
magscale 1 2
timestamp 1797573377
<< checkpaint >>
rect -1260 1842 3192 1852
rect -1298 -999 3230 1842
rect -1260 -1308 3192 -999
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 0 1932 261
<< scpmos >>
rect 169 413 199 497
rect 261 413 291 497
rect 537 413 567 497
rect 629 413 659 497
rect 1641 413 1671 497
rect 1733 413 1763 497
<< nmoslvt >>
rect 169 47 199 173
rect 261 47 291 173
rect 537 47 567 173
rect 629 47 659 173
rect 721 47 751 173
rect 813 47 843 173
rect 905 47 935 173
rect 997 47 1027 173
rect 1089 47 1119 173
rect 1181 47 1211 173
rect 1273 47 1303 173
rect 1365 47 1395 173
rect 1641 47 1671 131
rect 1733 47 1763 131
<< ndiff >>
rect 109 101 169 173
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 173
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 351 173
rect 291 67 305 101
rect 339 67 351 101
rect 291 47 351 67
rect 477 101 537 173
rect 477 67 489 101
rect 523 67 537 101
rect 477 47 537 67
rect 567 101 629 173
rect 567 67 581 101
rect 615 67 629 101
rect 567 47 629 67
rect 659 101 721 173
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 173
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 905 173
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 997 173
rect 935 67 949 101
rect 983 67 997 101
rect 935 47 997 67
rect 1027 101 1089 173
rect 1027 67 1041 101
rect 1075 67 1089 101
rect 1027 47 1089 67
rect 1119 101 1181 173
rect 1119 67 1133 101
rect 1167 67 1181 101
rect 1119 47 1181 67
rect 1211 101 1273 173
rect 1211 67 1225 101
rect 1259 67 1273 101
rect 1211 47 1273 67
rect 1303 101 1365 173
rect 1303 67 1317 101
rect 1351 67 1365 101
rect 1303 47 1365 67
rect 1395 101 1455 173
rect 1395 67 1409 101
rect 1443 67 1455 101
rect 1395 47 1455 67
rect 1581 101 1641 131
rect 1581 67 1593 101
rect 1627 67 1641 101
rect 1581 47 1641 67
rect 1671 101 1733 131
rect 1671 67 1685 101
rect 1719 67 1733 101
rect 1671 47 1733 67
rect 1763 101 1823 131
rect 1763 67 1777 101
rect 1811 67 1823 101
rect 1763 47 1823 67
<< pdiff >>
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 413 169 443
rect 199 477 261 497
rect 199 443 213 477
rect 247 443 261 477
rect 199 413 261 443
rect 291 477 351 497
rect 291 443 305 477
rect 339 443 351 477
rect 291 413 351 443
rect 477 477 537 497
rect 477 443 489 477
rect 523 443 537 477
rect 477 413 537 443
rect 567 477 629 497
rect 567 443 581 477
rect 615 443 629 477
rect 567 413 629 443
rect 659 477 719 497
rect 659 443 673 477
rect 707 443 719 477
rect 659 413 719 443
rect 1581 477 1641 497
rect 1581 443 1593 477
rect 1627 443 1641 477
rect 1581 413 1641 443
rect 1671 477 1733 497
rect 1671 443 1685 477
rect 1719 443 1733 477
rect 1671 413 1733 443
rect 1763 477 1823 497
rect 1763 443 1777 477
rect 1811 443 1823 477
rect 1763 413 1823 443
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
rect 1593 67 1627 101
rect 1685 67 1719 101
rect 1777 67 1811 101
<< pdiffc >>
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 489 443 523 477
rect 581 443 615 477
rect 673 443 707 477
rect 1593 443 1627 477
rect 1685 443 1719 477
rect 1777 443 1811 477
<< poly >>
rect 169 497 199 523
rect 261 497 291 523
rect 537 497 567 523
rect 629 497 659 523
rect 1641 497 1671 523
rect 1733 497 1763 523
rect 169 271 199 413
rect 261 357 291 413
rect 249 341 303 357
rect 249 307 259 341
rect 293 307 303 341
rect 249 291 303 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 173 199 205
rect 261 173 291 291
rect 537 271 567 413
rect 629 357 659 413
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
rect 1169 341 1223 357
rect 1169 307 1179 341
rect 1213 307 1223 341
rect 1169 291 1223 307
rect 1353 341 1407 357
rect 1353 307 1363 341
rect 1397 307 1407 341
rect 1353 291 1407 307
rect 525 255 579 271
rect 525 221 535 255
rect 569 221 579 255
rect 525 205 579 221
rect 537 173 567 205
rect 629 173 659 291
rect 709 255 763 271
rect 709 221 719 255
rect 753 221 763 255
rect 709 205 763 221
rect 721 173 751 205
rect 813 173 843 291
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 905 173 935 205
rect 997 173 1027 291
rect 1077 255 1131 271
rect 1077 221 1087 255
rect 1121 221 1131 255
rect 1077 205 1131 221
rect 1089 173 1119 205
rect 1181 173 1211 291
rect 1261 255 1315 271
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1261 205 1315 221
rect 1273 173 1303 205
rect 1365 173 1395 291
rect 1641 271 1671 413
rect 1733 357 1763 413
rect 1721 341 1775 357
rect 1721 307 1731 341
rect 1765 307 1775 341
rect 1721 291 1775 307
rect 1629 255 1683 271
rect 1629 221 1639 255
rect 1673 221 1683 255
rect 1629 205 1683 221
rect 1641 131 1671 205
rect 1733 131 1763 291
rect 169 21 199 47
rect 261 21 291 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 905 21 935 47
rect 997 21 1027 47
rect 1089 21 1119 47
rect 1181 21 1211 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1641 21 1671 47
rect 1733 21 1763 47
<< polycont >>
rect 259 307 293 341
rect 167 221 201 255
rect 627 307 661 341
rect 811 307 845 341
rect 995 307 1029 341
rect 1179 307 1213 341
rect 1363 307 1397 341
rect 535 221 569 255
rect 719 221 753 255
rect 903 221 937 255
rect 1087 221 1121 255
rect 1271 221 1305 255
rect 1731 307 1765 341
rect 1639 221 1673 255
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 121 477 155 527
rect 121 427 155 443
rect 213 477 247 493
rect 305 477 339 527
rect 305 427 339 443
rect 489 477 523 527
rect 489 427 523 443
rect 581 477 615 493
rect 673 477 707 527
rect 673 427 707 443
rect 1593 477 1627 493
rect 1685 477 1719 527
rect 1685 427 1719 443
rect 1777 477 1811 493
rect 247 307 259 341
rect 293 307 309 341
rect 611 307 627 341
rect 661 307 673 341
rect 795 307 811 341
rect 845 307 891 341
rect 983 307 995 341
rect 1029 307 1045 341
rect 1163 307 1179 341
rect 1213 307 1259 341
rect 1351 307 1363 341
rect 1397 307 1413 341
rect 1719 307 1731 341
rect 1765 307 1781 341
rect 857 298 891 307
rect 857 255 891 264
rect 1225 298 1259 307
rect 1685 289 1719 307
rect 1225 255 1259 264
rect 155 221 167 255
rect 201 221 217 255
rect 519 221 535 255
rect 569 221 581 255
rect 703 221 719 255
rect 753 221 765 255
rect 857 221 903 255
rect 937 221 953 255
rect 1075 221 1087 255
rect 1121 221 1137 255
rect 1225 221 1271 255
rect 1305 221 1321 255
rect 1623 221 1639 255
rect 1673 221 1685 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 51 247 67
rect 305 51 339 67
rect 489 51 523 67
rect 581 101 615 117
rect 581 51 615 67
rect 673 51 707 67
rect 765 101 799 117
rect 765 51 799 67
rect 857 101 891 117
rect 857 17 891 67
rect 949 101 983 117
rect 949 51 983 67
rect 1041 51 1075 67
rect 1133 101 1167 117
rect 1133 51 1167 67
rect 1225 101 1259 117
rect 1225 17 1259 67
rect 1317 101 1351 117
rect 1317 51 1351 67
rect 1409 51 1443 67
rect 1593 51 1627 67
rect 1685 101 1719 117
rect 1685 17 1719 67
rect 1777 51 1811 67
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1869 527 1903 561
rect 213 443 247 459
rect 213 425 247 443
rect 581 443 615 459
rect 581 425 615 443
rect 1593 443 1627 459
rect 1593 425 1627 443
rect 1777 443 1811 459
rect 1777 425 1811 443
rect 213 307 247 341
rect 673 307 707 341
rect 949 307 983 341
rect 1317 307 1351 341
rect 1685 307 1719 341
rect 857 264 891 298
rect 1225 264 1259 298
rect 121 221 155 255
rect 581 221 615 255
rect 765 221 799 255
rect 1041 221 1075 255
rect 1685 221 1719 255
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 489 101 523 119
rect 489 85 523 101
rect 673 101 707 119
rect 673 85 707 101
rect 1041 101 1075 119
rect 1041 85 1075 101
rect 1409 101 1443 119
rect 1409 85 1443 101
rect 1593 101 1627 119
rect 1593 85 1627 101
rect 1777 101 1811 119
rect 1777 85 1811 101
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
rect 1869 -17 1903 17
<< metal1 >>
rect 0 561 1932 592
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 0 496 1932 527
rect 198 416 204 468
rect 256 416 262 468
rect 290 416 296 468
rect 348 416 354 468
rect 106 348 112 400
rect 164 348 170 400
rect 106 255 170 348
rect 106 221 121 255
rect 155 221 170 255
rect 106 215 170 221
rect 198 341 262 347
rect 198 307 213 341
rect 247 307 262 341
rect 198 196 262 307
rect 198 144 204 196
rect 256 144 262 196
rect 106 76 112 128
rect 164 76 170 128
rect 290 119 354 416
rect 566 459 630 465
rect 566 425 581 459
rect 615 425 630 459
rect 566 400 630 425
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 474 348 480 400
rect 532 348 538 400
rect 566 348 572 400
rect 624 348 630 400
rect 658 416 664 468
rect 716 416 722 468
rect 474 119 538 348
rect 658 341 722 416
rect 1578 459 1642 465
rect 1578 425 1593 459
rect 1627 425 1642 459
rect 658 307 673 341
rect 707 307 722 341
rect 658 301 722 307
rect 842 348 848 400
rect 900 348 906 400
rect 842 298 906 348
rect 842 264 857 298
rect 891 264 906 298
rect 934 341 998 347
rect 934 332 949 341
rect 983 332 998 341
rect 934 280 940 332
rect 992 280 998 332
rect 1302 341 1366 347
rect 1302 332 1317 341
rect 1351 332 1366 341
rect 1210 298 1274 304
rect 1210 264 1225 298
rect 1259 264 1274 298
rect 1302 280 1308 332
rect 1360 280 1366 332
rect 1578 332 1642 425
rect 1762 459 1826 465
rect 1762 425 1777 459
rect 1811 425 1826 459
rect 1578 280 1584 332
rect 1636 280 1642 332
rect 1670 348 1676 400
rect 1728 348 1734 400
rect 1670 341 1734 348
rect 1670 307 1685 341
rect 1719 307 1734 341
rect 1670 301 1734 307
rect 566 255 630 261
rect 566 221 581 255
rect 615 221 630 255
rect 566 196 630 221
rect 750 212 756 264
rect 808 212 814 264
rect 842 258 906 264
rect 1026 212 1032 264
rect 1084 212 1090 264
rect 566 144 572 196
rect 624 144 630 196
rect 658 144 664 196
rect 716 144 722 196
rect 474 85 489 119
rect 523 85 538 119
rect 474 79 538 85
rect 658 119 722 144
rect 1210 128 1274 264
rect 658 85 673 119
rect 707 85 722 119
rect 658 79 722 85
rect 1026 76 1032 128
rect 1084 76 1090 128
rect 1210 76 1216 128
rect 1268 76 1274 128
rect 1394 144 1400 196
rect 1452 144 1458 196
rect 1394 119 1458 144
rect 1394 85 1409 119
rect 1443 85 1458 119
rect 1394 79 1458 85
rect 1578 119 1642 280
rect 1670 212 1676 264
rect 1728 212 1734 264
rect 1578 85 1593 119
rect 1627 85 1642 119
rect 1578 79 1642 85
rect 1762 128 1826 425
rect 1762 76 1768 128
rect 1820 76 1826 128
rect 0 17 1932 48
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< via1 >>
rect 204 459 256 468
rect 204 425 213 459
rect 213 425 247 459
rect 247 425 256 459
rect 204 416 256 425
rect 296 416 348 468
rect 112 348 164 400
rect 204 144 256 196
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 480 348 532 400
rect 572 348 624 400
rect 664 416 716 468
rect 848 348 900 400
rect 940 307 949 332
rect 949 307 983 332
rect 983 307 992 332
rect 940 280 992 307
rect 1308 307 1317 332
rect 1317 307 1351 332
rect 1351 307 1360 332
rect 1308 280 1360 307
rect 1584 280 1636 332
rect 1676 348 1728 400
rect 756 255 808 264
rect 756 221 765 255
rect 765 221 799 255
rect 799 221 808 255
rect 756 212 808 221
rect 1032 255 1084 264
rect 1032 221 1041 255
rect 1041 221 1075 255
rect 1075 221 1084 255
rect 1032 212 1084 221
rect 572 144 624 196
rect 664 144 716 196
rect 1032 119 1084 128
rect 1032 85 1041 119
rect 1041 85 1075 119
rect 1075 85 1084 119
rect 1032 76 1084 85
rect 1216 76 1268 128
rect 1400 144 1452 196
rect 1676 255 1728 264
rect 1676 221 1685 255
rect 1685 221 1719 255
rect 1719 221 1728 255
rect 1676 212 1728 221
rect 1768 119 1820 128
rect 1768 85 1777 119
rect 1777 85 1811 119
rect 1811 85 1820 119
rect 1768 76 1820 85
<< metal2 >>
rect 198 416 204 468
rect 256 456 262 468
rect 290 456 296 468
rect 256 428 296 456
rect 256 416 262 428
rect 290 416 296 428
rect 348 456 354 468
rect 658 456 664 468
rect 348 428 664 456
rect 348 416 354 428
rect 658 416 664 428
rect 716 416 722 468
rect 106 348 112 400
rect 164 388 170 400
rect 474 388 480 400
rect 164 360 480 388
rect 164 348 170 360
rect 474 348 480 360
rect 532 388 538 400
rect 566 388 572 400
rect 532 360 572 388
rect 532 348 538 360
rect 566 348 572 360
rect 624 348 630 400
rect 842 348 848 400
rect 900 388 906 400
rect 1670 388 1676 400
rect 900 360 1676 388
rect 900 348 906 360
rect 1670 348 1676 360
rect 1728 348 1734 400
rect 934 280 940 332
rect 992 320 998 332
rect 1302 320 1308 332
rect 992 292 1308 320
rect 992 280 998 292
rect 1302 280 1308 292
rect 1360 320 1366 332
rect 1578 320 1584 332
rect 1360 292 1584 320
rect 1360 280 1366 292
rect 1578 280 1584 292
rect 1636 280 1642 332
rect 750 212 756 264
rect 808 252 814 264
rect 1026 252 1032 264
rect 808 224 1032 252
rect 808 212 814 224
rect 1026 212 1032 224
rect 1084 252 1090 264
rect 1670 252 1676 264
rect 1084 224 1676 252
rect 1084 212 1090 224
rect 1670 212 1676 224
rect 1728 212 1734 264
rect 198 144 204 196
rect 256 184 262 196
rect 566 184 572 196
rect 256 156 572 184
rect 256 144 262 156
rect 566 144 572 156
rect 624 144 630 196
rect 658 144 664 196
rect 716 184 722 196
rect 1394 184 1400 196
rect 716 156 1400 184
rect 716 144 722 156
rect 1394 144 1400 156
rect 1452 144 1458 196
rect 106 76 112 128
rect 164 116 170 128
rect 1026 116 1032 128
rect 164 88 1032 116
rect 164 76 170 88
rect 1026 76 1032 88
rect 1084 76 1090 128
rect 1210 76 1216 128
rect 1268 116 1274 128
rect 1762 116 1768 128
rect 1268 88 1768 116
rect 1268 76 1274 88
rect 1762 76 1768 88
rect 1820 76 1826 128
<< labels >>
rlabel locali 1639 221 1719 255 0 A
port 1 nsew signal input
rlabel locali 1685 307 1765 341 0 B
port 2 nsew signal input
rlabel locali 535 221 615 255 0 CLK
port 3 nsew clock input
rlabel locali 489 51 523 67 0 X
port 4 nsew signal output
rlabel locali 305 51 339 67 0 X_N
port 5 nsew signal output
rlabel metal1 0 496 1932 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 1932 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1932 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 1932 203
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 271 1932 582
<< end >>
