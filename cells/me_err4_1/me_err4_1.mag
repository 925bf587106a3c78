magic
tech sky130A
magscale 1 2
timestamp 1797573378
<< checkpaint >>
rect -1260 1842 3744 1852
rect -1298 -999 3782 1842
rect -1260 -1308 3744 -999
<< nwell >>
rect -38 261 2522 582
<< pwell >>
rect 0 0 2484 261
<< scpmos >>
rect 261 393 291 497
rect 353 393 383 497
rect 997 413 1027 497
rect 1089 413 1119 497
rect 1181 413 1211 497
rect 1273 413 1303 497
rect 1917 393 1947 497
rect 2009 393 2039 497
<< nmoslvt >>
rect 261 47 291 131
rect 353 47 383 131
rect 629 47 659 174
rect 721 47 751 174
rect 813 47 843 174
rect 905 47 935 174
rect 1089 47 1119 174
rect 1181 47 1211 174
rect 1365 47 1395 174
rect 1457 47 1487 174
rect 1549 47 1579 174
rect 1641 47 1671 174
rect 1917 47 1947 131
rect 2009 47 2039 131
<< ndiff >>
rect 201 101 261 131
rect 201 67 213 101
rect 247 67 261 101
rect 201 47 261 67
rect 291 101 353 131
rect 291 67 305 101
rect 339 67 353 101
rect 291 47 353 67
rect 383 101 443 131
rect 383 67 397 101
rect 431 67 443 101
rect 383 47 443 67
rect 569 101 629 174
rect 569 67 581 101
rect 615 67 629 101
rect 569 47 629 67
rect 659 101 721 174
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 174
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 905 174
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 1089 174
rect 935 67 949 101
rect 983 67 1041 101
rect 1075 67 1089 101
rect 935 47 1089 67
rect 1119 101 1181 174
rect 1119 67 1133 101
rect 1167 67 1181 101
rect 1119 47 1181 67
rect 1211 101 1365 174
rect 1211 67 1225 101
rect 1259 67 1317 101
rect 1351 67 1365 101
rect 1211 47 1365 67
rect 1395 101 1457 174
rect 1395 67 1409 101
rect 1443 67 1457 101
rect 1395 47 1457 67
rect 1487 101 1549 174
rect 1487 67 1501 101
rect 1535 67 1549 101
rect 1487 47 1549 67
rect 1579 101 1641 174
rect 1579 67 1593 101
rect 1627 67 1641 101
rect 1579 47 1641 67
rect 1671 101 1731 174
rect 1671 67 1685 101
rect 1719 67 1731 101
rect 1671 47 1731 67
rect 1857 101 1917 131
rect 1857 67 1869 101
rect 1903 67 1917 101
rect 1857 47 1917 67
rect 1947 101 2009 131
rect 1947 67 1961 101
rect 1995 67 2009 101
rect 1947 47 2009 67
rect 2039 101 2099 131
rect 2039 67 2053 101
rect 2087 67 2099 101
rect 2039 47 2099 67
<< pdiff >>
rect 201 477 261 497
rect 201 443 213 477
rect 247 443 261 477
rect 201 393 261 443
rect 291 477 353 497
rect 291 443 305 477
rect 339 443 353 477
rect 291 393 353 443
rect 383 477 443 497
rect 383 443 397 477
rect 431 443 443 477
rect 383 393 443 443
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
rect 1857 477 1917 497
rect 1857 443 1869 477
rect 1903 443 1917 477
rect 1857 393 1917 443
rect 1947 477 2009 497
rect 1947 443 1961 477
rect 1995 443 2009 477
rect 1947 393 2009 443
rect 2039 477 2099 497
rect 2039 443 2053 477
rect 2087 443 2099 477
rect 2039 393 2099 443
<< ndiffc >>
rect 213 67 247 101
rect 305 67 339 101
rect 397 67 431 101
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
rect 1685 67 1719 101
rect 1869 67 1903 101
rect 1961 67 1995 101
rect 2053 67 2087 101
<< pdiffc >>
rect 213 443 247 477
rect 305 443 339 477
rect 397 443 431 477
rect 949 443 983 477
rect 1041 443 1075 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1317 443 1351 477
rect 1869 443 1903 477
rect 1961 443 1995 477
rect 2053 443 2087 477
<< poly >>
rect 261 497 291 523
rect 353 497 383 523
rect 997 497 1027 523
rect 1089 497 1119 523
rect 1181 497 1211 523
rect 1273 497 1303 523
rect 1917 497 1947 523
rect 2009 497 2039 523
rect 261 271 291 393
rect 353 357 383 393
rect 341 341 395 357
rect 341 307 351 341
rect 385 307 395 341
rect 341 291 395 307
rect 709 341 763 357
rect 709 307 719 341
rect 753 307 763 341
rect 709 291 763 307
rect 893 341 947 357
rect 893 307 903 341
rect 937 307 947 341
rect 893 291 947 307
rect 249 255 303 271
rect 249 221 259 255
rect 293 221 303 255
rect 249 205 303 221
rect 261 131 291 205
rect 353 131 383 291
rect 617 255 671 271
rect 617 221 627 255
rect 661 221 671 255
rect 617 205 671 221
rect 629 174 659 205
rect 721 174 751 291
rect 801 255 855 271
rect 801 221 811 255
rect 845 221 855 255
rect 801 205 855 221
rect 813 174 843 205
rect 905 174 935 291
rect 997 271 1027 413
rect 1089 357 1119 413
rect 1077 341 1131 357
rect 1077 307 1087 341
rect 1121 307 1131 341
rect 1077 291 1131 307
rect 985 255 1039 271
rect 985 221 995 255
rect 1029 221 1039 255
rect 985 205 1039 221
rect 1089 174 1119 291
rect 1181 271 1211 413
rect 1273 357 1303 413
rect 1261 341 1315 357
rect 1261 307 1271 341
rect 1305 307 1315 341
rect 1261 291 1315 307
rect 1445 341 1499 357
rect 1445 307 1455 341
rect 1489 307 1499 341
rect 1445 291 1499 307
rect 1629 341 1683 357
rect 1629 307 1639 341
rect 1673 307 1683 341
rect 1629 291 1683 307
rect 1169 255 1223 271
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1169 205 1223 221
rect 1353 255 1407 271
rect 1353 221 1363 255
rect 1397 221 1407 255
rect 1353 205 1407 221
rect 1181 174 1211 205
rect 1365 174 1395 205
rect 1457 174 1487 291
rect 1537 255 1591 271
rect 1537 221 1547 255
rect 1581 221 1591 255
rect 1537 205 1591 221
rect 1549 174 1579 205
rect 1641 174 1671 291
rect 1917 271 1947 393
rect 2009 357 2039 393
rect 1997 341 2051 357
rect 1997 307 2007 341
rect 2041 307 2051 341
rect 1997 291 2051 307
rect 1905 255 1959 271
rect 1905 221 1915 255
rect 1949 221 1959 255
rect 1905 205 1959 221
rect 1917 131 1947 205
rect 2009 131 2039 291
rect 261 21 291 47
rect 353 21 383 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 905 21 935 47
rect 1089 21 1119 47
rect 1181 21 1211 47
rect 1365 21 1395 47
rect 1457 21 1487 47
rect 1549 21 1579 47
rect 1641 21 1671 47
rect 1917 21 1947 47
rect 2009 21 2039 47
<< polycont >>
rect 351 307 385 341
rect 719 307 753 341
rect 903 307 937 341
rect 259 221 293 255
rect 627 221 661 255
rect 811 221 845 255
rect 1087 307 1121 341
rect 995 221 1029 255
rect 1271 307 1305 341
rect 1455 307 1489 341
rect 1639 307 1673 341
rect 1179 221 1213 255
rect 1363 221 1397 255
rect 1547 221 1581 255
rect 2007 307 2041 341
rect 1915 221 1949 255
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
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 561
rect 213 477 247 493
rect 305 477 339 527
rect 305 427 339 443
rect 397 477 431 493
rect 949 477 983 527
rect 949 427 983 443
rect 1041 477 1075 493
rect 1133 477 1167 527
rect 1133 427 1167 443
rect 1225 477 1259 493
rect 1317 477 1351 527
rect 1317 427 1351 443
rect 1869 477 1903 493
rect 1961 477 1995 527
rect 1961 427 1995 443
rect 2053 477 2087 493
rect 339 307 351 341
rect 385 307 401 341
rect 707 307 719 341
rect 753 307 769 341
rect 891 307 903 341
rect 937 307 953 341
rect 1071 307 1087 341
rect 1121 307 1167 341
rect 1255 307 1271 341
rect 1305 307 1317 341
rect 1443 307 1455 341
rect 1489 307 1505 341
rect 1627 307 1639 341
rect 1673 307 1689 341
rect 1995 307 2007 341
rect 2041 307 2057 341
rect 305 289 339 307
rect 1133 255 1167 307
rect 1961 289 1995 307
rect 243 221 259 255
rect 293 221 305 255
rect 615 221 627 255
rect 661 221 677 255
rect 799 221 811 255
rect 845 221 861 255
rect 979 221 995 255
rect 1029 221 1045 255
rect 1167 221 1179 255
rect 1213 221 1229 255
rect 1347 221 1363 255
rect 1397 221 1409 255
rect 1535 221 1547 255
rect 1581 221 1597 255
rect 1899 221 1915 255
rect 1949 221 1961 255
rect 995 187 1029 221
rect 581 153 1225 187
rect 1317 153 1719 187
rect 213 51 247 67
rect 305 101 339 117
rect 305 17 339 67
rect 397 51 431 67
rect 581 101 615 153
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
rect 1041 51 1075 67
rect 1133 101 1167 117
rect 1133 17 1167 67
rect 1225 101 1259 117
rect 1225 51 1259 67
rect 1317 101 1351 153
rect 1317 51 1351 67
rect 1409 51 1443 67
rect 1501 101 1535 153
rect 1501 51 1535 67
rect 1593 51 1627 67
rect 1685 101 1719 153
rect 1685 51 1719 67
rect 1869 51 1903 67
rect 1961 101 1995 117
rect 1961 17 1995 67
rect 2053 51 2087 67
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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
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
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 213 443 247 459
rect 213 425 247 443
rect 397 443 431 459
rect 397 425 431 443
rect 1041 443 1075 459
rect 1041 425 1075 443
rect 1225 443 1259 459
rect 1225 425 1259 443
rect 1869 443 1903 459
rect 1869 425 1903 443
rect 2053 443 2087 459
rect 2053 425 2087 443
rect 305 307 339 341
rect 673 307 707 341
rect 857 307 891 341
rect 1317 307 1351 341
rect 1409 307 1443 341
rect 1593 307 1627 341
rect 1961 307 1995 341
rect 305 221 339 255
rect 581 221 615 255
rect 765 221 799 255
rect 1133 221 1167 255
rect 1409 221 1443 255
rect 1501 221 1535 255
rect 1961 221 1995 255
rect 1225 153 1259 187
rect 213 101 247 119
rect 213 85 247 101
rect 397 101 431 119
rect 397 85 431 101
rect 1409 101 1443 119
rect 1409 85 1443 101
rect 1593 101 1627 119
rect 1593 85 1627 101
rect 1869 101 1903 119
rect 1869 85 1903 101
rect 2053 101 2087 119
rect 2053 85 2087 101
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
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
<< metal1 >>
rect 0 561 2484 592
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
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 561
rect 0 496 2484 527
rect 106 400 170 465
rect 106 348 112 400
rect 164 348 170 400
rect 198 459 262 465
rect 198 425 213 459
rect 247 425 262 459
rect 106 212 112 264
rect 164 212 170 264
rect 106 79 170 212
rect 198 128 262 425
rect 382 459 446 465
rect 382 425 397 459
rect 431 425 446 459
rect 290 348 296 400
rect 348 348 354 400
rect 290 341 354 348
rect 290 307 305 341
rect 339 307 354 341
rect 290 301 354 307
rect 290 212 296 264
rect 348 212 354 264
rect 198 76 204 128
rect 256 76 262 128
rect 382 196 446 425
rect 1026 459 1090 465
rect 1026 425 1041 459
rect 1075 425 1090 459
rect 658 341 722 347
rect 658 307 673 341
rect 707 307 722 341
rect 382 144 388 196
rect 440 144 446 196
rect 382 119 446 144
rect 382 85 397 119
rect 431 85 446 119
rect 382 79 446 85
rect 566 255 630 261
rect 566 221 581 255
rect 615 221 630 255
rect 566 128 630 221
rect 658 196 722 307
rect 842 341 906 347
rect 842 332 857 341
rect 891 332 906 341
rect 842 280 848 332
rect 900 280 906 332
rect 658 144 664 196
rect 716 144 722 196
rect 750 255 814 261
rect 750 221 765 255
rect 799 221 814 255
rect 750 196 814 221
rect 750 144 756 196
rect 808 144 814 196
rect 566 76 572 128
rect 624 76 630 128
rect 1026 128 1090 425
rect 1118 416 1124 468
rect 1176 416 1182 468
rect 1118 255 1182 416
rect 1118 221 1133 255
rect 1167 221 1182 255
rect 1118 215 1182 221
rect 1210 459 1274 465
rect 1210 425 1225 459
rect 1259 425 1274 459
rect 1210 187 1274 425
rect 1854 459 1918 465
rect 1854 425 1869 459
rect 1903 425 1918 459
rect 1394 348 1400 400
rect 1452 348 1458 400
rect 1210 153 1225 187
rect 1259 153 1274 187
rect 1210 147 1274 153
rect 1302 341 1366 347
rect 1302 307 1317 341
rect 1351 307 1366 341
rect 1026 76 1032 128
rect 1084 76 1090 128
rect 1302 128 1366 307
rect 1394 341 1458 348
rect 1394 307 1409 341
rect 1443 307 1458 341
rect 1394 301 1458 307
rect 1578 348 1584 400
rect 1636 348 1642 400
rect 1578 341 1642 348
rect 1578 307 1593 341
rect 1627 307 1642 341
rect 1578 301 1642 307
rect 1394 212 1400 264
rect 1452 212 1458 264
rect 1486 212 1492 264
rect 1544 212 1550 264
rect 1854 196 1918 425
rect 2038 459 2102 465
rect 2038 425 2053 459
rect 2087 425 2102 459
rect 1946 348 1952 400
rect 2004 348 2010 400
rect 1946 341 2010 348
rect 1946 307 1961 341
rect 1995 307 2010 341
rect 1946 301 2010 307
rect 2038 332 2102 425
rect 2038 280 2044 332
rect 2096 280 2102 332
rect 1946 212 1952 264
rect 2004 212 2010 264
rect 1854 144 1860 196
rect 1912 144 1918 196
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 1394 76 1400 128
rect 1452 76 1458 128
rect 1578 76 1584 128
rect 1636 76 1642 128
rect 1854 119 1918 144
rect 1854 85 1869 119
rect 1903 85 1918 119
rect 1854 79 1918 85
rect 2038 119 2102 280
rect 2038 85 2053 119
rect 2087 85 2102 119
rect 2038 79 2102 85
rect 2130 416 2136 468
rect 2188 416 2194 468
rect 2130 79 2194 416
rect 2314 348 2320 400
rect 2372 348 2378 400
rect 2222 212 2228 264
rect 2280 212 2286 264
rect 2222 79 2286 212
rect 2314 79 2378 348
rect 0 17 2484 48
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
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
rect 0 -48 2484 -17
<< via1 >>
rect 112 348 164 400
rect 112 212 164 264
rect 296 348 348 400
rect 296 255 348 264
rect 296 221 305 255
rect 305 221 339 255
rect 339 221 348 255
rect 296 212 348 221
rect 204 119 256 128
rect 204 85 213 119
rect 213 85 247 119
rect 247 85 256 119
rect 204 76 256 85
rect 388 144 440 196
rect 848 307 857 332
rect 857 307 891 332
rect 891 307 900 332
rect 848 280 900 307
rect 664 144 716 196
rect 756 144 808 196
rect 572 76 624 128
rect 1124 416 1176 468
rect 1400 348 1452 400
rect 1032 76 1084 128
rect 1584 348 1636 400
rect 1400 255 1452 264
rect 1400 221 1409 255
rect 1409 221 1443 255
rect 1443 221 1452 255
rect 1400 212 1452 221
rect 1492 255 1544 264
rect 1492 221 1501 255
rect 1501 221 1535 255
rect 1535 221 1544 255
rect 1492 212 1544 221
rect 1952 348 2004 400
rect 2044 280 2096 332
rect 1952 255 2004 264
rect 1952 221 1961 255
rect 1961 221 1995 255
rect 1995 221 2004 255
rect 1952 212 2004 221
rect 1860 144 1912 196
rect 1308 76 1360 128
rect 1400 119 1452 128
rect 1400 85 1409 119
rect 1409 85 1443 119
rect 1443 85 1452 119
rect 1400 76 1452 85
rect 1584 119 1636 128
rect 1584 85 1593 119
rect 1593 85 1627 119
rect 1627 85 1636 119
rect 1584 76 1636 85
rect 2136 416 2188 468
rect 2320 348 2372 400
rect 2228 212 2280 264
<< metal2 >>
rect 1118 416 1124 468
rect 1176 456 1182 468
rect 2130 456 2136 468
rect 1176 428 2136 456
rect 1176 416 1182 428
rect 2130 416 2136 428
rect 2188 416 2194 468
rect 106 348 112 400
rect 164 388 170 400
rect 290 388 296 400
rect 164 360 296 388
rect 164 348 170 360
rect 290 348 296 360
rect 348 388 354 400
rect 1394 388 1400 400
rect 348 360 1400 388
rect 348 348 354 360
rect 1394 348 1400 360
rect 1452 348 1458 400
rect 1578 348 1584 400
rect 1636 388 1642 400
rect 1946 388 1952 400
rect 1636 360 1952 388
rect 1636 348 1642 360
rect 1946 348 1952 360
rect 2004 388 2010 400
rect 2314 388 2320 400
rect 2004 360 2320 388
rect 2004 348 2010 360
rect 2314 348 2320 360
rect 2372 348 2378 400
rect 842 280 848 332
rect 900 320 906 332
rect 2038 320 2044 332
rect 900 292 2044 320
rect 900 280 906 292
rect 2038 280 2044 292
rect 2096 280 2102 332
rect 106 212 112 264
rect 164 252 170 264
rect 290 252 296 264
rect 164 224 296 252
rect 164 212 170 224
rect 290 212 296 224
rect 348 252 354 264
rect 1394 252 1400 264
rect 348 224 1400 252
rect 348 212 354 224
rect 1394 212 1400 224
rect 1452 212 1458 264
rect 1486 212 1492 264
rect 1544 252 1550 264
rect 1946 252 1952 264
rect 1544 224 1952 252
rect 1544 212 1550 224
rect 1946 212 1952 224
rect 2004 252 2010 264
rect 2222 252 2228 264
rect 2004 224 2228 252
rect 2004 212 2010 224
rect 2222 212 2228 224
rect 2280 212 2286 264
rect 382 144 388 196
rect 440 184 446 196
rect 658 184 664 196
rect 440 156 664 184
rect 440 144 446 156
rect 658 144 664 156
rect 716 144 722 196
rect 750 144 756 196
rect 808 184 814 196
rect 1854 184 1860 196
rect 808 156 1860 184
rect 808 144 814 156
rect 1854 144 1860 156
rect 1912 144 1918 196
rect 198 76 204 128
rect 256 116 262 128
rect 566 116 572 128
rect 256 88 572 116
rect 256 76 262 88
rect 566 76 572 88
rect 624 76 630 128
rect 1026 76 1032 128
rect 1084 116 1090 128
rect 1302 116 1308 128
rect 1084 88 1308 116
rect 1084 76 1090 88
rect 1302 76 1308 88
rect 1360 116 1366 128
rect 1394 116 1400 128
rect 1360 88 1400 116
rect 1360 76 1366 88
rect 1394 76 1400 88
rect 1452 116 1458 128
rect 1578 116 1584 128
rect 1452 88 1584 116
rect 1452 76 1458 88
rect 1578 76 1584 88
rect 1636 76 1642 128
<< labels >>
rlabel locali 259 221 339 255 0 A
port 1 nsew signal input
rlabel locali 305 307 385 341 0 B
port 2 nsew signal input
rlabel locali 1915 221 1995 255 0 C
port 3 nsew signal input
rlabel locali 1961 307 2041 341 0 D
port 4 nsew signal input
rlabel locali 1133 221 1167 341 0 CLK
port 5 nsew clock input
rlabel locali 581 51 615 187 0 X
port 6 nsew signal output
rlabel locali 1409 51 1443 67 0 X_N
port 7 nsew signal output
rlabel metal1 0 496 2484 592 0 VPWR
port 8 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 9 nsew power bidirectional abutment
rlabel metal1 0 -48 2484 48 0 VGND
port 10 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 11 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2484 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 2484 203
string MASKHINTS_NSDM 0 -38 2484 203
string MASKHINTS_PSDM 0 271 2484 582
<< end >>
