magic
tech sky130A
magscale 1 2
timestamp 1797405311
<< checkpaint >>
rect -1260 1842 3376 1852
rect -1298 -999 3414 1842
rect -1260 -1308 3376 -999
<< nwell >>
rect -38 261 2154 582
<< pwell >>
rect 0 0 2116 261
<< scpmos >>
rect 169 393 199 497
rect 261 393 291 497
rect 905 413 935 497
rect 997 413 1027 497
rect 1089 413 1119 497
rect 1181 413 1211 497
rect 1825 393 1855 497
rect 1917 393 1947 497
<< nmoslvt >>
rect 169 47 199 131
rect 261 47 291 131
rect 537 47 567 174
rect 629 47 659 174
rect 721 47 751 174
rect 813 47 843 174
rect 997 47 1027 174
rect 1089 47 1119 174
rect 1273 47 1303 174
rect 1365 47 1395 174
rect 1457 47 1487 174
rect 1549 47 1579 174
rect 1825 47 1855 131
rect 1917 47 1947 131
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
rect 477 101 537 174
rect 477 67 489 101
rect 523 67 537 101
rect 477 47 537 67
rect 567 101 629 174
rect 567 67 581 101
rect 615 67 629 101
rect 567 47 629 67
rect 659 101 721 174
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 174
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 997 174
rect 843 67 857 101
rect 891 67 949 101
rect 983 67 997 101
rect 843 47 997 67
rect 1027 101 1089 174
rect 1027 67 1041 101
rect 1075 67 1089 101
rect 1027 47 1089 67
rect 1119 101 1273 174
rect 1119 67 1133 101
rect 1167 67 1225 101
rect 1259 67 1273 101
rect 1119 47 1273 67
rect 1303 101 1365 174
rect 1303 67 1317 101
rect 1351 67 1365 101
rect 1303 47 1365 67
rect 1395 101 1457 174
rect 1395 67 1409 101
rect 1443 67 1457 101
rect 1395 47 1457 67
rect 1487 101 1549 174
rect 1487 67 1501 101
rect 1535 67 1549 101
rect 1487 47 1549 67
rect 1579 101 1639 174
rect 1579 67 1593 101
rect 1627 67 1639 101
rect 1579 47 1639 67
rect 1765 101 1825 131
rect 1765 67 1777 101
rect 1811 67 1825 101
rect 1765 47 1825 67
rect 1855 101 1917 131
rect 1855 67 1869 101
rect 1903 67 1917 101
rect 1855 47 1917 67
rect 1947 101 2007 131
rect 1947 67 1961 101
rect 1995 67 2007 101
rect 1947 47 2007 67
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
rect 845 477 905 497
rect 845 443 857 477
rect 891 443 905 477
rect 845 413 905 443
rect 935 477 997 497
rect 935 443 949 477
rect 983 443 997 477
rect 935 413 997 443
rect 1027 477 1089 497
rect 1027 443 1041 477
rect 1075 443 1089 477
rect 1027 413 1089 443
rect 1119 477 1181 497
rect 1119 443 1133 477
rect 1167 443 1181 477
rect 1119 413 1181 443
rect 1211 477 1271 497
rect 1211 443 1225 477
rect 1259 443 1271 477
rect 1211 413 1271 443
rect 1765 477 1825 497
rect 1765 443 1777 477
rect 1811 443 1825 477
rect 1765 393 1825 443
rect 1855 477 1917 497
rect 1855 443 1869 477
rect 1903 443 1917 477
rect 1855 393 1917 443
rect 1947 477 2007 497
rect 1947 443 1961 477
rect 1995 443 2007 477
rect 1947 393 2007 443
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
rect 1501 67 1535 101
rect 1593 67 1627 101
rect 1777 67 1811 101
rect 1869 67 1903 101
rect 1961 67 1995 101
<< pdiffc >>
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 857 443 891 477
rect 949 443 983 477
rect 1041 443 1075 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1777 443 1811 477
rect 1869 443 1903 477
rect 1961 443 1995 477
<< poly >>
rect 169 497 199 523
rect 261 497 291 523
rect 905 497 935 523
rect 997 497 1027 523
rect 1089 497 1119 523
rect 1181 497 1211 523
rect 1825 497 1855 523
rect 1917 497 1947 523
rect 169 271 199 393
rect 261 357 291 393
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
rect 537 174 567 205
rect 629 174 659 291
rect 709 255 763 271
rect 709 221 719 255
rect 753 221 763 255
rect 709 205 763 221
rect 721 174 751 205
rect 813 174 843 291
rect 905 271 935 413
rect 997 357 1027 413
rect 985 341 1039 357
rect 985 307 995 341
rect 1029 307 1039 341
rect 985 291 1039 307
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 997 174 1027 291
rect 1089 271 1119 413
rect 1181 357 1211 413
rect 1169 341 1223 357
rect 1169 307 1179 341
rect 1213 307 1223 341
rect 1169 291 1223 307
rect 1353 341 1407 357
rect 1353 307 1363 341
rect 1397 307 1407 341
rect 1353 291 1407 307
rect 1537 341 1591 357
rect 1537 307 1547 341
rect 1581 307 1591 341
rect 1537 291 1591 307
rect 1077 255 1131 271
rect 1077 221 1087 255
rect 1121 221 1131 255
rect 1077 205 1131 221
rect 1261 255 1315 271
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1261 205 1315 221
rect 1089 174 1119 205
rect 1273 174 1303 205
rect 1365 174 1395 291
rect 1445 255 1499 271
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 1445 205 1499 221
rect 1457 174 1487 205
rect 1549 174 1579 291
rect 1825 271 1855 393
rect 1917 357 1947 393
rect 1905 341 1959 357
rect 1905 307 1915 341
rect 1949 307 1959 341
rect 1905 291 1959 307
rect 1813 255 1867 271
rect 1813 221 1823 255
rect 1857 221 1867 255
rect 1813 205 1867 221
rect 1825 131 1855 205
rect 1917 131 1947 291
rect 169 21 199 47
rect 261 21 291 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 997 21 1027 47
rect 1089 21 1119 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1457 21 1487 47
rect 1549 21 1579 47
rect 1825 21 1855 47
rect 1917 21 1947 47
<< polycont >>
rect 259 307 293 341
rect 627 307 661 341
rect 811 307 845 341
rect 167 221 201 255
rect 535 221 569 255
rect 719 221 753 255
rect 995 307 1029 341
rect 903 221 937 255
rect 1179 307 1213 341
rect 1363 307 1397 341
rect 1547 307 1581 341
rect 1087 221 1121 255
rect 1271 221 1305 255
rect 1455 221 1489 255
rect 1915 307 1949 341
rect 1823 221 1857 255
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2116 561
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 305 477 339 493
rect 857 477 891 527
rect 857 427 891 443
rect 949 477 983 493
rect 1041 477 1075 527
rect 1041 427 1075 443
rect 1133 477 1167 493
rect 1225 477 1259 527
rect 1225 427 1259 443
rect 1777 477 1811 493
rect 1869 477 1903 527
rect 1869 427 1903 443
rect 1961 477 1995 493
rect 247 307 259 341
rect 293 307 309 341
rect 615 307 627 341
rect 661 307 677 341
rect 799 307 811 341
rect 845 307 861 341
rect 979 307 995 341
rect 1029 307 1075 341
rect 1163 307 1179 341
rect 1213 307 1225 341
rect 1351 307 1363 341
rect 1397 307 1413 341
rect 1535 307 1547 341
rect 1581 307 1597 341
rect 1903 307 1915 341
rect 1949 307 1965 341
rect 213 289 247 307
rect 1041 255 1075 307
rect 1869 289 1903 307
rect 151 221 167 255
rect 201 221 213 255
rect 523 221 535 255
rect 569 221 585 255
rect 707 221 719 255
rect 753 221 769 255
rect 887 221 903 255
rect 937 221 953 255
rect 1041 221 1087 255
rect 1121 221 1137 255
rect 1255 221 1271 255
rect 1305 221 1317 255
rect 1443 221 1455 255
rect 1489 221 1505 255
rect 1807 221 1823 255
rect 1857 221 1869 255
rect 903 187 937 221
rect 489 153 1133 187
rect 1225 153 1627 187
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 305 51 339 67
rect 489 101 523 153
rect 489 51 523 67
rect 581 101 615 117
rect 581 51 615 67
rect 673 101 707 117
rect 673 51 707 67
rect 765 101 799 117
rect 765 51 799 67
rect 857 101 891 117
rect 857 51 891 67
rect 949 101 983 117
rect 949 51 983 67
rect 1041 101 1075 117
rect 1041 17 1075 67
rect 1133 101 1167 117
rect 1133 51 1167 67
rect 1225 101 1259 153
rect 1225 51 1259 67
rect 1317 51 1351 67
rect 1409 101 1443 153
rect 1409 51 1443 67
rect 1501 51 1535 67
rect 1593 101 1627 153
rect 1593 51 1627 67
rect 1777 51 1811 67
rect 1869 101 1903 117
rect 1869 17 1903 67
rect 1961 51 1995 67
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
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
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 121 443 155 459
rect 121 425 155 443
rect 305 443 339 459
rect 305 425 339 443
rect 949 443 983 459
rect 949 425 983 443
rect 1133 443 1167 459
rect 1133 425 1167 443
rect 1777 443 1811 459
rect 1777 425 1811 443
rect 1961 443 1995 459
rect 1961 425 1995 443
rect 213 307 247 341
rect 581 307 615 341
rect 765 307 799 341
rect 1225 307 1259 341
rect 1317 307 1351 341
rect 1501 307 1535 341
rect 1869 307 1903 341
rect 213 221 247 255
rect 489 221 523 255
rect 673 221 707 255
rect 1317 221 1351 255
rect 1409 221 1443 255
rect 1869 221 1903 255
rect 1133 153 1167 187
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 1317 101 1351 119
rect 1317 85 1351 101
rect 1501 101 1535 119
rect 1501 85 1535 101
rect 1777 101 1811 119
rect 1777 85 1811 101
rect 1961 101 1995 119
rect 1961 85 1995 101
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
rect 1961 -17 1995 17
rect 2053 -17 2087 17
<< metal1 >>
rect 0 561 2116 592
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2116 561
rect 0 496 2116 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 128 170 425
rect 290 459 354 465
rect 290 425 305 459
rect 339 425 354 459
rect 198 348 204 400
rect 256 348 262 400
rect 198 341 262 348
rect 198 307 213 341
rect 247 307 262 341
rect 198 301 262 307
rect 198 212 204 264
rect 256 212 262 264
rect 106 76 112 128
rect 164 76 170 128
rect 290 196 354 425
rect 934 459 998 465
rect 934 425 949 459
rect 983 425 998 459
rect 566 341 630 347
rect 566 307 581 341
rect 615 307 630 341
rect 290 144 296 196
rect 348 144 354 196
rect 290 119 354 144
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 474 255 538 261
rect 474 221 489 255
rect 523 221 538 255
rect 474 128 538 221
rect 566 196 630 307
rect 750 341 814 347
rect 750 332 765 341
rect 799 332 814 341
rect 750 280 756 332
rect 808 280 814 332
rect 566 144 572 196
rect 624 144 630 196
rect 658 255 722 261
rect 658 221 673 255
rect 707 221 722 255
rect 658 196 722 221
rect 658 144 664 196
rect 716 144 722 196
rect 474 76 480 128
rect 532 76 538 128
rect 934 128 998 425
rect 1118 459 1182 465
rect 1118 425 1133 459
rect 1167 425 1182 459
rect 1118 187 1182 425
rect 1762 459 1826 465
rect 1762 425 1777 459
rect 1811 425 1826 459
rect 1302 348 1308 400
rect 1360 348 1366 400
rect 1118 153 1133 187
rect 1167 153 1182 187
rect 1118 147 1182 153
rect 1210 341 1274 347
rect 1210 307 1225 341
rect 1259 307 1274 341
rect 934 76 940 128
rect 992 76 998 128
rect 1210 128 1274 307
rect 1302 341 1366 348
rect 1302 307 1317 341
rect 1351 307 1366 341
rect 1302 301 1366 307
rect 1486 348 1492 400
rect 1544 348 1550 400
rect 1486 341 1550 348
rect 1486 307 1501 341
rect 1535 307 1550 341
rect 1486 301 1550 307
rect 1302 212 1308 264
rect 1360 212 1366 264
rect 1394 212 1400 264
rect 1452 212 1458 264
rect 1762 196 1826 425
rect 1946 459 2010 465
rect 1946 425 1961 459
rect 1995 425 2010 459
rect 1854 348 1860 400
rect 1912 348 1918 400
rect 1854 341 1918 348
rect 1854 307 1869 341
rect 1903 307 1918 341
rect 1854 301 1918 307
rect 1946 332 2010 425
rect 1946 280 1952 332
rect 2004 280 2010 332
rect 1854 212 1860 264
rect 1912 212 1918 264
rect 1762 144 1768 196
rect 1820 144 1826 196
rect 1210 76 1216 128
rect 1268 76 1274 128
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 1486 76 1492 128
rect 1544 76 1550 128
rect 1762 119 1826 144
rect 1762 85 1777 119
rect 1811 85 1826 119
rect 1762 79 1826 85
rect 1946 119 2010 280
rect 1946 85 1961 119
rect 1995 85 2010 119
rect 1946 79 2010 85
rect 0 17 2116 48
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2116 17
rect 0 -48 2116 -17
<< via1 >>
rect 204 348 256 400
rect 204 255 256 264
rect 204 221 213 255
rect 213 221 247 255
rect 247 221 256 255
rect 204 212 256 221
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 296 144 348 196
rect 756 307 765 332
rect 765 307 799 332
rect 799 307 808 332
rect 756 280 808 307
rect 572 144 624 196
rect 664 144 716 196
rect 480 76 532 128
rect 1308 348 1360 400
rect 940 76 992 128
rect 1492 348 1544 400
rect 1308 255 1360 264
rect 1308 221 1317 255
rect 1317 221 1351 255
rect 1351 221 1360 255
rect 1308 212 1360 221
rect 1400 255 1452 264
rect 1400 221 1409 255
rect 1409 221 1443 255
rect 1443 221 1452 255
rect 1400 212 1452 221
rect 1860 348 1912 400
rect 1952 280 2004 332
rect 1860 255 1912 264
rect 1860 221 1869 255
rect 1869 221 1903 255
rect 1903 221 1912 255
rect 1860 212 1912 221
rect 1768 144 1820 196
rect 1216 76 1268 128
rect 1308 119 1360 128
rect 1308 85 1317 119
rect 1317 85 1351 119
rect 1351 85 1360 119
rect 1308 76 1360 85
rect 1492 119 1544 128
rect 1492 85 1501 119
rect 1501 85 1535 119
rect 1535 85 1544 119
rect 1492 76 1544 85
<< metal2 >>
rect 198 348 204 400
rect 256 388 262 400
rect 1302 388 1308 400
rect 256 360 1308 388
rect 256 348 262 360
rect 1302 348 1308 360
rect 1360 348 1366 400
rect 1486 348 1492 400
rect 1544 388 1550 400
rect 1854 388 1860 400
rect 1544 360 1860 388
rect 1544 348 1550 360
rect 1854 348 1860 360
rect 1912 348 1918 400
rect 750 280 756 332
rect 808 320 814 332
rect 1946 320 1952 332
rect 808 292 1952 320
rect 808 280 814 292
rect 1946 280 1952 292
rect 2004 280 2010 332
rect 198 212 204 264
rect 256 252 262 264
rect 1302 252 1308 264
rect 256 224 1308 252
rect 256 212 262 224
rect 1302 212 1308 224
rect 1360 212 1366 264
rect 1394 212 1400 264
rect 1452 252 1458 264
rect 1854 252 1860 264
rect 1452 224 1860 252
rect 1452 212 1458 224
rect 1854 212 1860 224
rect 1912 212 1918 264
rect 290 144 296 196
rect 348 184 354 196
rect 566 184 572 196
rect 348 156 572 184
rect 348 144 354 156
rect 566 144 572 156
rect 624 144 630 196
rect 658 144 664 196
rect 716 184 722 196
rect 1762 184 1768 196
rect 716 156 1768 184
rect 716 144 722 156
rect 1762 144 1768 156
rect 1820 144 1826 196
rect 106 76 112 128
rect 164 116 170 128
rect 474 116 480 128
rect 164 88 480 116
rect 164 76 170 88
rect 474 76 480 88
rect 532 76 538 128
rect 934 76 940 128
rect 992 116 998 128
rect 1210 116 1216 128
rect 992 88 1216 116
rect 992 76 998 88
rect 1210 76 1216 88
rect 1268 116 1274 128
rect 1302 116 1308 128
rect 1268 88 1308 116
rect 1268 76 1274 88
rect 1302 76 1308 88
rect 1360 116 1366 128
rect 1486 116 1492 128
rect 1360 88 1492 116
rect 1360 76 1366 88
rect 1486 76 1492 88
rect 1544 76 1550 128
<< labels >>
rlabel locali 167 221 247 255 0 A
port 1 nsew signal input
rlabel locali 213 307 293 341 0 B
port 2 nsew signal input
rlabel locali 1823 221 1903 255 0 C
port 3 nsew signal input
rlabel locali 1869 307 1949 341 0 D
port 4 nsew signal input
rlabel locali 1041 221 1075 341 0 CLK
port 5 nsew signal input
rlabel locali 489 51 523 187 0 X
port 6 nsew signal output
rlabel locali 1317 51 1351 67 0 X_N
port 7 nsew signal output
rlabel metal1 0 496 2116 592 0 VPWR
port 8 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 9 nsew power bidirectional abutment
rlabel metal1 0 -48 2116 48 0 VGND
port 10 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 11 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2116 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
