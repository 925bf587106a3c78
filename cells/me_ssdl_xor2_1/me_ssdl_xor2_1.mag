magic
tech sky130A
magscale 1 2
timestamp 1797573380
<< checkpaint >>
rect -1260 1842 3928 1852
rect -1298 -999 3966 1842
rect -1260 -1308 3928 -999
<< nwell >>
rect -38 261 2706 582
<< pwell >>
rect 0 0 2668 261
<< scpmos >>
rect 169 413 199 497
rect 261 413 291 497
rect 1457 413 1487 497
rect 1549 413 1579 497
rect 1641 413 1671 497
rect 1733 413 1763 497
rect 2101 413 2131 497
rect 2193 413 2223 497
rect 2285 413 2315 497
rect 2377 413 2407 497
rect 2469 413 2499 497
<< nmoslvt >>
rect 169 47 199 147
rect 261 47 291 147
rect 537 47 567 147
rect 629 47 659 147
rect 721 47 751 147
rect 813 47 843 147
rect 905 47 935 147
rect 997 47 1027 147
rect 1089 47 1119 147
rect 1181 47 1211 147
rect 1457 47 1487 147
rect 1549 47 1579 147
rect 1641 47 1671 147
rect 1917 47 1947 147
rect 2193 47 2223 147
rect 2285 47 2315 147
rect 2377 47 2407 147
rect 2469 47 2499 147
<< ndiff >>
rect 109 101 169 147
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 147
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 351 147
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
rect 1027 101 1089 147
rect 1027 67 1041 101
rect 1075 67 1089 101
rect 1027 47 1089 67
rect 1119 101 1181 147
rect 1119 67 1133 101
rect 1167 67 1181 101
rect 1119 47 1181 67
rect 1211 101 1271 147
rect 1211 67 1225 101
rect 1259 67 1271 101
rect 1211 47 1271 67
rect 1397 101 1457 147
rect 1397 67 1409 101
rect 1443 67 1457 101
rect 1397 47 1457 67
rect 1487 101 1549 147
rect 1487 67 1501 101
rect 1535 67 1549 101
rect 1487 47 1549 67
rect 1579 101 1641 147
rect 1579 67 1593 101
rect 1627 67 1641 101
rect 1579 47 1641 67
rect 1671 101 1731 147
rect 1671 67 1685 101
rect 1719 67 1731 101
rect 1671 47 1731 67
rect 1857 101 1917 147
rect 1857 67 1869 101
rect 1903 67 1917 101
rect 1857 47 1917 67
rect 1947 101 2007 147
rect 1947 67 1961 101
rect 1995 67 2007 101
rect 1947 47 2007 67
rect 2133 101 2193 147
rect 2133 67 2145 101
rect 2179 67 2193 101
rect 2133 47 2193 67
rect 2223 101 2285 147
rect 2223 67 2237 101
rect 2271 67 2285 101
rect 2223 47 2285 67
rect 2315 101 2377 147
rect 2315 67 2329 101
rect 2363 67 2377 101
rect 2315 47 2377 67
rect 2407 101 2469 147
rect 2407 67 2421 101
rect 2455 67 2469 101
rect 2407 47 2469 67
rect 2499 101 2559 147
rect 2499 67 2513 101
rect 2547 67 2559 101
rect 2499 47 2559 67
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
rect 1397 477 1457 497
rect 1397 443 1409 477
rect 1443 443 1457 477
rect 1397 413 1457 443
rect 1487 477 1549 497
rect 1487 443 1501 477
rect 1535 443 1549 477
rect 1487 413 1549 443
rect 1579 477 1641 497
rect 1579 443 1593 477
rect 1627 443 1641 477
rect 1579 413 1641 443
rect 1671 477 1733 497
rect 1671 443 1685 477
rect 1719 443 1733 477
rect 1671 413 1733 443
rect 1763 477 1823 497
rect 1763 443 1777 477
rect 1811 443 1823 477
rect 1763 413 1823 443
rect 2041 477 2101 497
rect 2041 443 2053 477
rect 2087 443 2101 477
rect 2041 413 2101 443
rect 2131 477 2193 497
rect 2131 443 2145 477
rect 2179 443 2193 477
rect 2131 413 2193 443
rect 2223 477 2285 497
rect 2223 443 2237 477
rect 2271 443 2285 477
rect 2223 413 2285 443
rect 2315 477 2377 497
rect 2315 443 2329 477
rect 2363 443 2377 477
rect 2315 413 2377 443
rect 2407 477 2469 497
rect 2407 443 2421 477
rect 2455 443 2469 477
rect 2407 413 2469 443
rect 2499 477 2559 497
rect 2499 443 2513 477
rect 2547 443 2559 477
rect 2499 413 2559 443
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
rect 1409 67 1443 101
rect 1501 67 1535 101
rect 1593 67 1627 101
rect 1685 67 1719 101
rect 1869 67 1903 101
rect 1961 67 1995 101
rect 2145 67 2179 101
rect 2237 67 2271 101
rect 2329 67 2363 101
rect 2421 67 2455 101
rect 2513 67 2547 101
<< pdiffc >>
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 1409 443 1443 477
rect 1501 443 1535 477
rect 1593 443 1627 477
rect 1685 443 1719 477
rect 1777 443 1811 477
rect 2053 443 2087 477
rect 2145 443 2179 477
rect 2237 443 2271 477
rect 2329 443 2363 477
rect 2421 443 2455 477
rect 2513 443 2547 477
<< poly >>
rect 169 497 199 523
rect 261 497 291 523
rect 1457 497 1487 523
rect 1549 497 1579 523
rect 1641 497 1671 523
rect 1733 497 1763 523
rect 2101 497 2131 523
rect 2193 497 2223 523
rect 2285 497 2315 523
rect 2377 497 2407 523
rect 2469 497 2499 523
rect 169 357 199 413
rect 157 341 211 357
rect 157 307 167 341
rect 201 307 211 341
rect 157 291 211 307
rect 169 147 199 291
rect 261 271 291 413
rect 525 341 579 357
rect 525 307 535 341
rect 569 307 579 341
rect 525 291 579 307
rect 709 341 763 357
rect 709 307 719 341
rect 753 307 763 341
rect 709 291 763 307
rect 893 341 947 357
rect 893 307 903 341
rect 937 307 947 341
rect 893 291 947 307
rect 1077 341 1131 357
rect 1077 307 1087 341
rect 1121 307 1131 341
rect 1077 291 1131 307
rect 249 255 303 271
rect 249 221 259 255
rect 293 221 303 255
rect 249 205 303 221
rect 261 147 291 205
rect 537 147 567 291
rect 617 255 671 271
rect 617 221 627 255
rect 661 221 671 255
rect 617 205 671 221
rect 629 147 659 205
rect 721 147 751 291
rect 801 255 855 271
rect 801 221 811 255
rect 845 221 855 255
rect 801 205 855 221
rect 813 147 843 205
rect 905 147 935 291
rect 985 255 1039 271
rect 985 221 995 255
rect 1029 221 1039 255
rect 985 205 1039 221
rect 997 147 1027 205
rect 1089 147 1119 291
rect 1457 271 1487 413
rect 1549 357 1579 413
rect 1537 341 1591 357
rect 1537 307 1547 341
rect 1581 307 1591 341
rect 1537 291 1591 307
rect 1169 255 1223 271
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1169 205 1223 221
rect 1445 255 1499 271
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 1445 205 1499 221
rect 1181 147 1211 205
rect 1457 147 1487 205
rect 1549 147 1579 291
rect 1641 271 1671 413
rect 1733 357 1763 413
rect 1721 341 1775 357
rect 1721 307 1731 341
rect 1765 307 1775 341
rect 1721 291 1775 307
rect 1905 341 1959 357
rect 1905 307 1915 341
rect 1949 307 1959 341
rect 1905 291 1959 307
rect 1629 255 1683 271
rect 1629 221 1639 255
rect 1673 221 1683 255
rect 1629 205 1683 221
rect 1641 147 1671 205
rect 1917 147 1947 291
rect 2101 271 2131 413
rect 2193 357 2223 413
rect 2181 341 2235 357
rect 2181 307 2191 341
rect 2225 307 2235 341
rect 2181 291 2235 307
rect 2089 255 2143 271
rect 2089 221 2099 255
rect 2133 221 2143 255
rect 2089 205 2143 221
rect 2193 147 2223 291
rect 2285 271 2315 413
rect 2377 357 2407 413
rect 2365 341 2419 357
rect 2365 307 2375 341
rect 2409 307 2419 341
rect 2365 291 2419 307
rect 2273 255 2327 271
rect 2273 221 2283 255
rect 2317 221 2327 255
rect 2273 205 2327 221
rect 2285 147 2315 205
rect 2377 147 2407 291
rect 2469 271 2499 413
rect 2457 255 2511 271
rect 2457 221 2467 255
rect 2501 221 2511 255
rect 2457 205 2511 221
rect 2469 147 2499 205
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
rect 1457 21 1487 47
rect 1549 21 1579 47
rect 1641 21 1671 47
rect 1917 21 1947 47
rect 2193 21 2223 47
rect 2285 21 2315 47
rect 2377 21 2407 47
rect 2469 21 2499 47
<< polycont >>
rect 167 307 201 341
rect 535 307 569 341
rect 719 307 753 341
rect 903 307 937 341
rect 1087 307 1121 341
rect 259 221 293 255
rect 627 221 661 255
rect 811 221 845 255
rect 995 221 1029 255
rect 1547 307 1581 341
rect 1179 221 1213 255
rect 1455 221 1489 255
rect 1731 307 1765 341
rect 1915 307 1949 341
rect 1639 221 1673 255
rect 2191 307 2225 341
rect 2099 221 2133 255
rect 2375 307 2409 341
rect 2283 221 2317 255
rect 2467 221 2501 255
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
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2668 561
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 305 477 339 493
rect 1409 477 1443 493
rect 1501 477 1535 527
rect 1501 427 1535 443
rect 1593 477 1627 493
rect 1685 477 1719 527
rect 1685 427 1719 443
rect 1777 477 1811 493
rect 2053 477 2087 493
rect 2145 477 2179 527
rect 2145 427 2179 443
rect 2237 477 2271 493
rect 2329 477 2363 527
rect 2329 427 2363 443
rect 2421 477 2455 493
rect 2513 477 2547 527
rect 2513 427 2547 443
rect 151 307 167 341
rect 201 307 213 341
rect 339 307 535 341
rect 569 307 585 341
rect 707 307 719 341
rect 753 307 769 341
rect 887 307 903 341
rect 937 307 1087 341
rect 1121 307 1409 341
rect 1535 307 1547 341
rect 1581 307 1597 341
rect 1719 307 1731 341
rect 1765 307 1915 341
rect 1949 307 1965 341
rect 2179 307 2191 341
rect 2225 307 2241 341
rect 2363 307 2375 341
rect 2409 307 2425 341
rect 213 289 247 307
rect 673 255 707 307
rect 2329 255 2363 307
rect 247 221 259 255
rect 293 221 309 255
rect 611 221 627 255
rect 661 221 707 255
rect 799 221 811 255
rect 845 221 861 255
rect 979 221 995 255
rect 1029 221 1179 255
rect 1213 221 1455 255
rect 1489 221 1505 255
rect 1627 221 1639 255
rect 1673 221 1689 255
rect 2083 221 2099 255
rect 2133 221 2283 255
rect 2317 221 2363 255
rect 2451 221 2467 255
rect 2501 221 2513 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 305 51 339 67
rect 489 101 523 153
rect 489 51 523 67
rect 581 101 615 117
rect 581 51 615 67
rect 673 101 707 117
rect 673 17 707 67
rect 765 101 799 117
rect 765 51 799 67
rect 857 51 891 67
rect 949 51 983 67
rect 1041 101 1075 153
rect 1041 51 1075 67
rect 1133 101 1167 153
rect 1133 51 1167 67
rect 1225 51 1259 67
rect 1409 51 1443 67
rect 1501 101 1535 117
rect 1501 17 1535 67
rect 1593 51 1627 67
rect 1685 51 1719 67
rect 1869 101 1903 153
rect 1869 51 1903 67
rect 1961 51 1995 67
rect 2145 51 2179 67
rect 2237 101 2271 117
rect 2237 51 2271 67
rect 2329 101 2363 117
rect 2329 17 2363 67
rect 2421 101 2455 117
rect 2421 51 2455 67
rect 2513 51 2547 67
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
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2668 17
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
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 121 443 155 459
rect 121 425 155 443
rect 305 443 339 459
rect 305 425 339 443
rect 1409 443 1443 459
rect 1409 425 1443 443
rect 1593 443 1627 459
rect 1593 425 1627 443
rect 1777 443 1811 459
rect 1777 425 1811 443
rect 2053 443 2087 459
rect 2053 425 2087 443
rect 2237 443 2271 459
rect 2237 425 2271 443
rect 2421 443 2455 459
rect 2421 425 2455 443
rect 213 307 247 341
rect 305 307 339 341
rect 673 307 707 341
rect 1409 307 1443 341
rect 1501 307 1535 341
rect 1685 307 1719 341
rect 2145 307 2179 341
rect 2329 307 2363 341
rect 213 221 247 255
rect 765 221 799 255
rect 1593 221 1627 255
rect 2513 221 2547 255
rect 489 153 523 187
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 1041 153 1075 187
rect 857 101 891 119
rect 857 85 891 101
rect 949 101 983 119
rect 949 85 983 101
rect 1133 153 1167 187
rect 1869 153 1903 187
rect 1225 101 1259 119
rect 1225 85 1259 101
rect 1409 101 1443 119
rect 1409 85 1443 101
rect 1593 101 1627 119
rect 1593 85 1627 101
rect 1685 101 1719 119
rect 1685 85 1719 101
rect 1961 101 1995 119
rect 1961 85 1995 101
rect 2145 101 2179 119
rect 2145 85 2179 101
rect 2513 101 2547 119
rect 2513 85 2547 101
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
rect 2513 -17 2547 17
rect 2605 -17 2639 17
<< metal1 >>
rect 0 561 2668 592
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
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2668 561
rect 0 496 2668 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 264 170 425
rect 198 416 204 468
rect 256 416 262 468
rect 198 341 262 416
rect 198 307 213 341
rect 247 307 262 341
rect 198 301 262 307
rect 290 459 354 465
rect 290 425 305 459
rect 339 425 354 459
rect 290 341 354 425
rect 1394 459 1458 465
rect 1394 425 1409 459
rect 1443 425 1458 459
rect 934 348 940 400
rect 992 348 998 400
rect 290 307 305 341
rect 339 307 354 341
rect 106 212 112 264
rect 164 212 170 264
rect 106 119 170 212
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 198 255 262 261
rect 198 221 213 255
rect 247 221 262 255
rect 198 128 262 221
rect 198 76 204 128
rect 256 76 262 128
rect 290 119 354 307
rect 658 341 722 347
rect 658 307 673 341
rect 707 307 722 341
rect 658 264 722 307
rect 658 212 664 264
rect 716 212 722 264
rect 750 255 814 261
rect 750 221 765 255
rect 799 221 814 255
rect 474 144 480 196
rect 532 144 538 196
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 750 128 814 221
rect 750 76 756 128
rect 808 76 814 128
rect 842 76 848 128
rect 900 76 906 128
rect 934 119 998 348
rect 1394 341 1458 425
rect 1394 307 1409 341
rect 1443 307 1458 341
rect 1118 212 1124 264
rect 1176 212 1182 264
rect 1026 144 1032 196
rect 1084 144 1090 196
rect 1118 187 1182 212
rect 1118 153 1133 187
rect 1167 153 1182 187
rect 1118 147 1182 153
rect 934 85 949 119
rect 983 85 998 119
rect 934 79 998 85
rect 1210 76 1216 128
rect 1268 76 1274 128
rect 1394 119 1458 307
rect 1486 416 1492 468
rect 1544 416 1550 468
rect 1486 341 1550 416
rect 1578 459 1642 465
rect 1578 425 1593 459
rect 1627 425 1642 459
rect 1578 400 1642 425
rect 1762 459 1826 465
rect 1762 425 1777 459
rect 1811 425 1826 459
rect 1578 348 1584 400
rect 1636 348 1642 400
rect 1670 348 1676 400
rect 1728 348 1734 400
rect 1486 307 1501 341
rect 1535 307 1550 341
rect 1486 301 1550 307
rect 1670 341 1734 348
rect 1670 307 1685 341
rect 1719 307 1734 341
rect 1578 212 1584 264
rect 1636 212 1642 264
rect 1394 85 1409 119
rect 1443 85 1458 119
rect 1394 79 1458 85
rect 1578 76 1584 128
rect 1636 76 1642 128
rect 1670 119 1734 307
rect 1762 264 1826 425
rect 2038 459 2102 465
rect 2038 425 2053 459
rect 2087 425 2102 459
rect 2038 264 2102 425
rect 2222 459 2286 465
rect 2222 425 2237 459
rect 2271 425 2286 459
rect 2130 348 2136 400
rect 2188 348 2194 400
rect 2130 341 2194 348
rect 2130 307 2145 341
rect 2179 307 2194 341
rect 2130 301 2194 307
rect 1762 212 1768 264
rect 1820 212 1826 264
rect 1854 212 1860 264
rect 1912 212 1918 264
rect 2038 212 2044 264
rect 2096 212 2102 264
rect 1854 187 1918 212
rect 1854 153 1869 187
rect 1903 153 1918 187
rect 1854 147 1918 153
rect 2222 128 2286 425
rect 2314 416 2320 468
rect 2372 416 2378 468
rect 2314 341 2378 416
rect 2314 307 2329 341
rect 2363 307 2378 341
rect 2314 301 2378 307
rect 2406 459 2470 465
rect 2406 425 2421 459
rect 2455 425 2470 459
rect 1670 85 1685 119
rect 1719 85 1734 119
rect 1670 79 1734 85
rect 1946 76 1952 128
rect 2004 76 2010 128
rect 2130 76 2136 128
rect 2188 76 2194 128
rect 2222 76 2228 128
rect 2280 76 2286 128
rect 2406 128 2470 425
rect 2498 212 2504 264
rect 2556 212 2562 264
rect 2406 76 2412 128
rect 2464 76 2470 128
rect 2498 76 2504 128
rect 2556 76 2562 128
rect 0 17 2668 48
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
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2668 17
rect 0 -48 2668 -17
<< via1 >>
rect 204 416 256 468
rect 940 348 992 400
rect 112 212 164 264
rect 204 76 256 128
rect 664 212 716 264
rect 480 187 532 196
rect 480 153 489 187
rect 489 153 523 187
rect 523 153 532 187
rect 480 144 532 153
rect 756 76 808 128
rect 848 119 900 128
rect 848 85 857 119
rect 857 85 891 119
rect 891 85 900 119
rect 848 76 900 85
rect 1124 212 1176 264
rect 1032 187 1084 196
rect 1032 153 1041 187
rect 1041 153 1075 187
rect 1075 153 1084 187
rect 1032 144 1084 153
rect 1216 119 1268 128
rect 1216 85 1225 119
rect 1225 85 1259 119
rect 1259 85 1268 119
rect 1216 76 1268 85
rect 1492 416 1544 468
rect 1584 348 1636 400
rect 1676 348 1728 400
rect 1584 255 1636 264
rect 1584 221 1593 255
rect 1593 221 1627 255
rect 1627 221 1636 255
rect 1584 212 1636 221
rect 1584 119 1636 128
rect 1584 85 1593 119
rect 1593 85 1627 119
rect 1627 85 1636 119
rect 1584 76 1636 85
rect 2136 348 2188 400
rect 1768 212 1820 264
rect 1860 212 1912 264
rect 2044 212 2096 264
rect 2320 416 2372 468
rect 1952 119 2004 128
rect 1952 85 1961 119
rect 1961 85 1995 119
rect 1995 85 2004 119
rect 1952 76 2004 85
rect 2136 119 2188 128
rect 2136 85 2145 119
rect 2145 85 2179 119
rect 2179 85 2188 119
rect 2136 76 2188 85
rect 2228 76 2280 128
rect 2504 255 2556 264
rect 2504 221 2513 255
rect 2513 221 2547 255
rect 2547 221 2556 255
rect 2504 212 2556 221
rect 2412 76 2464 128
rect 2504 119 2556 128
rect 2504 85 2513 119
rect 2513 85 2547 119
rect 2547 85 2556 119
rect 2504 76 2556 85
<< metal2 >>
rect 198 416 204 468
rect 256 456 262 468
rect 1486 456 1492 468
rect 256 428 1492 456
rect 256 416 262 428
rect 1486 416 1492 428
rect 1544 456 1550 468
rect 2314 456 2320 468
rect 1544 428 2320 456
rect 1544 416 1550 428
rect 2314 416 2320 428
rect 2372 416 2378 468
rect 934 348 940 400
rect 992 388 998 400
rect 1578 388 1584 400
rect 992 360 1584 388
rect 992 348 998 360
rect 1578 348 1584 360
rect 1636 388 1642 400
rect 1670 388 1676 400
rect 1636 360 1676 388
rect 1636 348 1642 360
rect 1670 348 1676 360
rect 1728 388 1734 400
rect 2130 388 2136 400
rect 1728 360 2136 388
rect 1728 348 1734 360
rect 2130 348 2136 360
rect 2188 348 2194 400
rect 106 212 112 264
rect 164 252 170 264
rect 658 252 664 264
rect 164 224 664 252
rect 164 212 170 224
rect 658 212 664 224
rect 716 212 722 264
rect 1118 212 1124 264
rect 1176 252 1182 264
rect 1578 252 1584 264
rect 1176 224 1584 252
rect 1176 212 1182 224
rect 1578 212 1584 224
rect 1636 252 1642 264
rect 1762 252 1768 264
rect 1636 224 1768 252
rect 1636 212 1642 224
rect 1762 212 1768 224
rect 1820 252 1826 264
rect 1854 252 1860 264
rect 1820 224 1860 252
rect 1820 212 1826 224
rect 1854 212 1860 224
rect 1912 252 1918 264
rect 2038 252 2044 264
rect 1912 224 2044 252
rect 1912 212 1918 224
rect 2038 212 2044 224
rect 2096 252 2102 264
rect 2498 252 2504 264
rect 2096 224 2504 252
rect 2096 212 2102 224
rect 2498 212 2504 224
rect 2556 212 2562 264
rect 474 144 480 196
rect 532 184 538 196
rect 1026 184 1032 196
rect 532 156 1032 184
rect 532 144 538 156
rect 1026 144 1032 156
rect 1084 144 1090 196
rect 198 76 204 128
rect 256 116 262 128
rect 750 116 756 128
rect 256 88 756 116
rect 256 76 262 88
rect 750 76 756 88
rect 808 76 814 128
rect 842 76 848 128
rect 900 116 906 128
rect 1210 116 1216 128
rect 900 88 1216 116
rect 900 76 906 88
rect 1210 76 1216 88
rect 1268 76 1274 128
rect 1578 76 1584 128
rect 1636 116 1642 128
rect 1946 116 1952 128
rect 1636 88 1952 116
rect 1636 76 1642 88
rect 1946 76 1952 88
rect 2004 76 2010 128
rect 2130 76 2136 128
rect 2188 116 2194 128
rect 2222 116 2228 128
rect 2188 88 2228 116
rect 2188 76 2194 88
rect 2222 76 2228 88
rect 2280 76 2286 128
rect 2406 76 2412 128
rect 2464 116 2470 128
rect 2498 116 2504 128
rect 2464 88 2504 116
rect 2464 76 2470 88
rect 2498 76 2504 88
rect 2556 76 2562 128
<< labels >>
rlabel locali 213 221 293 255 0 A
port 1 nsew signal input
rlabel locali 1317 221 1351 255 0 B
port 2 nsew signal input
rlabel locali 167 307 247 341 0 CLK
port 3 nsew clock input
rlabel locali 2145 51 2179 67 0 X
port 4 nsew signal output
rlabel locali 2513 51 2547 67 0 X_N
port 5 nsew signal output
rlabel metal1 0 496 2668 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 2668 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2668 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 2668 203
string MASKHINTS_NSDM 0 -38 2668 203
string MASKHINTS_PSDM 0 271 2668 582
<< end >>
