magic
tech sky130A
magscale 1 2
timestamp 1797574679
<< checkpaint >>
rect -1260 2087 3744 2396
rect -1298 -999 3782 2087
rect -1260 -1308 3744 -999
<< nwell >>
rect -38 261 2522 827
<< pwell >>
rect 0 827 2484 1088
rect 0 0 2484 261
<< scnmos >>
rect 169 957 199 1041
rect 261 957 291 1041
rect 353 957 383 1041
rect 629 957 659 1041
rect 813 957 843 1041
rect 905 957 935 1041
rect 997 957 1027 1041
rect 1089 957 1119 1041
rect 169 47 199 173
rect 445 47 475 157
rect 629 47 659 157
rect 721 47 751 157
rect 813 47 843 157
rect 905 47 935 157
rect 1181 47 1211 157
rect 1273 47 1303 157
rect 1365 47 1395 157
rect 1457 47 1487 157
rect 1641 47 1671 157
rect 1917 47 1947 173
rect 2009 47 2039 173
rect 2101 47 2131 173
rect 2193 47 2223 173
<< scpmos >>
rect 169 591 199 675
rect 261 591 291 675
rect 353 591 383 675
rect 1917 591 1947 675
rect 2009 591 2039 675
rect 2101 591 2131 675
rect 2193 591 2223 675
rect 169 389 199 497
rect 445 389 475 497
rect 537 389 567 497
rect 721 389 751 497
rect 813 389 843 497
rect 997 389 1027 497
rect 1089 389 1119 497
rect 1273 389 1303 497
rect 1365 389 1395 497
rect 1549 389 1579 497
rect 1641 389 1671 497
rect 1917 389 1947 497
rect 2009 389 2039 497
rect 2101 389 2131 497
rect 2193 389 2223 497
<< scpmoshvt >>
rect 629 591 659 675
rect 721 591 751 675
rect 905 591 935 675
rect 997 591 1027 675
rect 1181 591 1211 675
<< nmoslvt >>
rect 1457 941 1487 1041
rect 1549 941 1579 1041
rect 1641 941 1671 1041
rect 1733 941 1763 1041
rect 1825 941 1855 1041
rect 2009 941 2039 1041
rect 2101 941 2131 1041
rect 2285 941 2315 1041
<< ndiff >>
rect 109 1021 169 1041
rect 109 987 121 1021
rect 155 987 169 1021
rect 109 957 169 987
rect 199 1021 261 1041
rect 199 987 213 1021
rect 247 987 261 1021
rect 199 957 261 987
rect 291 1021 353 1041
rect 291 987 305 1021
rect 339 987 353 1021
rect 291 957 353 987
rect 383 1021 443 1041
rect 383 987 397 1021
rect 431 987 443 1021
rect 383 957 443 987
rect 569 1021 629 1041
rect 569 987 581 1021
rect 615 987 629 1021
rect 569 957 629 987
rect 659 1021 813 1041
rect 659 987 673 1021
rect 707 987 765 1021
rect 799 987 813 1021
rect 659 957 813 987
rect 843 1021 905 1041
rect 843 987 857 1021
rect 891 987 905 1021
rect 843 957 905 987
rect 935 1021 997 1041
rect 935 987 949 1021
rect 983 987 997 1021
rect 935 957 997 987
rect 1027 1021 1089 1041
rect 1027 987 1041 1021
rect 1075 987 1089 1021
rect 1027 957 1089 987
rect 1119 1021 1179 1041
rect 1119 987 1133 1021
rect 1167 987 1179 1021
rect 1119 957 1179 987
rect 1397 1021 1457 1041
rect 1397 987 1409 1021
rect 1443 987 1457 1021
rect 1397 941 1457 987
rect 1487 1021 1549 1041
rect 1487 987 1501 1021
rect 1535 987 1549 1021
rect 1487 941 1549 987
rect 1579 1021 1641 1041
rect 1579 987 1593 1021
rect 1627 987 1641 1021
rect 1579 941 1641 987
rect 1671 1021 1733 1041
rect 1671 987 1685 1021
rect 1719 987 1733 1021
rect 1671 941 1733 987
rect 1763 1021 1825 1041
rect 1763 987 1777 1021
rect 1811 987 1825 1021
rect 1763 941 1825 987
rect 1855 1021 2009 1041
rect 1855 987 1869 1021
rect 1903 987 1961 1021
rect 1995 987 2009 1021
rect 1855 941 2009 987
rect 2039 1021 2101 1041
rect 2039 987 2053 1021
rect 2087 987 2101 1021
rect 2039 941 2101 987
rect 2131 1021 2285 1041
rect 2131 987 2145 1021
rect 2179 987 2237 1021
rect 2271 987 2285 1021
rect 2131 941 2285 987
rect 2315 1021 2375 1041
rect 2315 987 2329 1021
rect 2363 987 2375 1021
rect 2315 941 2375 987
rect 109 101 169 173
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 259 173
rect 199 67 213 101
rect 247 67 259 101
rect 199 47 259 67
rect 385 101 445 157
rect 385 67 397 101
rect 431 67 445 101
rect 385 47 445 67
rect 475 101 629 157
rect 475 67 489 101
rect 523 67 581 101
rect 615 67 629 101
rect 475 47 629 67
rect 659 101 721 157
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 157
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 905 157
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 1181 157
rect 935 67 949 101
rect 983 67 1041 101
rect 1075 67 1133 101
rect 1167 67 1181 101
rect 935 47 1181 67
rect 1211 101 1273 157
rect 1211 67 1225 101
rect 1259 67 1273 101
rect 1211 47 1273 67
rect 1303 101 1365 157
rect 1303 67 1317 101
rect 1351 67 1365 101
rect 1303 47 1365 67
rect 1395 101 1457 157
rect 1395 67 1409 101
rect 1443 67 1457 101
rect 1395 47 1457 67
rect 1487 101 1641 157
rect 1487 67 1501 101
rect 1535 67 1593 101
rect 1627 67 1641 101
rect 1487 47 1641 67
rect 1671 101 1731 157
rect 1671 67 1685 101
rect 1719 67 1731 101
rect 1671 47 1731 67
rect 1857 101 1917 173
rect 1857 67 1869 101
rect 1903 67 1917 101
rect 1857 47 1917 67
rect 1947 101 2009 173
rect 1947 67 1961 101
rect 1995 67 2009 101
rect 1947 47 2009 67
rect 2039 101 2101 173
rect 2039 67 2053 101
rect 2087 67 2101 101
rect 2039 47 2101 67
rect 2131 101 2193 173
rect 2131 67 2145 101
rect 2179 67 2193 101
rect 2131 47 2193 67
rect 2223 101 2283 173
rect 2223 67 2237 101
rect 2271 67 2283 101
rect 2223 47 2283 67
<< pdiff >>
rect 109 645 169 675
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 261 675
rect 199 611 213 645
rect 247 611 261 645
rect 199 591 261 611
rect 291 645 353 675
rect 291 611 305 645
rect 339 611 353 645
rect 291 591 353 611
rect 383 645 443 675
rect 383 611 397 645
rect 431 611 443 645
rect 383 591 443 611
rect 569 645 629 675
rect 569 611 581 645
rect 615 611 629 645
rect 569 591 629 611
rect 659 645 721 675
rect 659 611 673 645
rect 707 611 721 645
rect 659 591 721 611
rect 751 645 905 675
rect 751 611 765 645
rect 799 611 857 645
rect 891 611 905 645
rect 751 591 905 611
rect 935 645 997 675
rect 935 611 949 645
rect 983 611 997 645
rect 935 591 997 611
rect 1027 645 1181 675
rect 1027 611 1041 645
rect 1075 611 1133 645
rect 1167 611 1181 645
rect 1027 591 1181 611
rect 1211 645 1271 675
rect 1211 611 1225 645
rect 1259 611 1271 645
rect 1211 591 1271 611
rect 1857 645 1917 675
rect 1857 611 1869 645
rect 1903 611 1917 645
rect 1857 591 1917 611
rect 1947 645 2009 675
rect 1947 611 1961 645
rect 1995 611 2009 645
rect 1947 591 2009 611
rect 2039 645 2101 675
rect 2039 611 2053 645
rect 2087 611 2101 645
rect 2039 591 2101 611
rect 2131 645 2193 675
rect 2131 611 2145 645
rect 2179 611 2193 645
rect 2131 591 2193 611
rect 2223 645 2283 675
rect 2223 611 2237 645
rect 2271 611 2283 645
rect 2223 591 2283 611
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 389 169 443
rect 199 477 259 497
rect 199 443 213 477
rect 247 443 259 477
rect 199 389 259 443
rect 385 477 445 497
rect 385 443 397 477
rect 431 443 445 477
rect 385 389 445 443
rect 475 477 537 497
rect 475 443 489 477
rect 523 443 537 477
rect 475 389 537 443
rect 567 477 721 497
rect 567 443 581 477
rect 615 443 673 477
rect 707 443 721 477
rect 567 389 721 443
rect 751 477 813 497
rect 751 443 765 477
rect 799 443 813 477
rect 751 389 813 443
rect 843 477 997 497
rect 843 443 857 477
rect 891 443 949 477
rect 983 443 997 477
rect 843 389 997 443
rect 1027 477 1089 497
rect 1027 443 1041 477
rect 1075 443 1089 477
rect 1027 389 1089 443
rect 1119 477 1273 497
rect 1119 443 1133 477
rect 1167 443 1225 477
rect 1259 443 1273 477
rect 1119 389 1273 443
rect 1303 477 1365 497
rect 1303 443 1317 477
rect 1351 443 1365 477
rect 1303 389 1365 443
rect 1395 477 1549 497
rect 1395 443 1409 477
rect 1443 443 1501 477
rect 1535 443 1549 477
rect 1395 389 1549 443
rect 1579 477 1641 497
rect 1579 443 1593 477
rect 1627 443 1641 477
rect 1579 389 1641 443
rect 1671 477 1731 497
rect 1671 443 1685 477
rect 1719 443 1731 477
rect 1671 389 1731 443
rect 1857 477 1917 497
rect 1857 443 1869 477
rect 1903 443 1917 477
rect 1857 389 1917 443
rect 1947 477 2009 497
rect 1947 443 1961 477
rect 1995 443 2009 477
rect 1947 389 2009 443
rect 2039 477 2101 497
rect 2039 443 2053 477
rect 2087 443 2101 477
rect 2039 389 2101 443
rect 2131 477 2193 497
rect 2131 443 2145 477
rect 2179 443 2193 477
rect 2131 389 2193 443
rect 2223 477 2283 497
rect 2223 443 2237 477
rect 2271 443 2283 477
rect 2223 389 2283 443
<< ndiffc >>
rect 121 987 155 1021
rect 213 987 247 1021
rect 305 987 339 1021
rect 397 987 431 1021
rect 581 987 615 1021
rect 673 987 707 1021
rect 765 987 799 1021
rect 857 987 891 1021
rect 949 987 983 1021
rect 1041 987 1075 1021
rect 1133 987 1167 1021
rect 1409 987 1443 1021
rect 1501 987 1535 1021
rect 1593 987 1627 1021
rect 1685 987 1719 1021
rect 1777 987 1811 1021
rect 1869 987 1903 1021
rect 1961 987 1995 1021
rect 2053 987 2087 1021
rect 2145 987 2179 1021
rect 2237 987 2271 1021
rect 2329 987 2363 1021
rect 121 67 155 101
rect 213 67 247 101
rect 397 67 431 101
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
rect 1685 67 1719 101
rect 1869 67 1903 101
rect 1961 67 1995 101
rect 2053 67 2087 101
rect 2145 67 2179 101
rect 2237 67 2271 101
<< pdiffc >>
rect 121 611 155 645
rect 213 611 247 645
rect 305 611 339 645
rect 397 611 431 645
rect 581 611 615 645
rect 673 611 707 645
rect 765 611 799 645
rect 857 611 891 645
rect 949 611 983 645
rect 1041 611 1075 645
rect 1133 611 1167 645
rect 1225 611 1259 645
rect 1869 611 1903 645
rect 1961 611 1995 645
rect 2053 611 2087 645
rect 2145 611 2179 645
rect 2237 611 2271 645
rect 121 443 155 477
rect 213 443 247 477
rect 397 443 431 477
rect 489 443 523 477
rect 581 443 615 477
rect 673 443 707 477
rect 765 443 799 477
rect 857 443 891 477
rect 949 443 983 477
rect 1041 443 1075 477
rect 1133 443 1167 477
rect 1225 443 1259 477
rect 1317 443 1351 477
rect 1409 443 1443 477
rect 1501 443 1535 477
rect 1593 443 1627 477
rect 1685 443 1719 477
rect 1869 443 1903 477
rect 1961 443 1995 477
rect 2053 443 2087 477
rect 2145 443 2179 477
rect 2237 443 2271 477
<< poly >>
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 353 1041 383 1067
rect 629 1041 659 1067
rect 813 1041 843 1067
rect 905 1041 935 1067
rect 997 1041 1027 1067
rect 1089 1041 1119 1067
rect 1457 1041 1487 1067
rect 1549 1041 1579 1067
rect 1641 1041 1671 1067
rect 1733 1041 1763 1067
rect 1825 1041 1855 1067
rect 2009 1041 2039 1067
rect 2101 1041 2131 1067
rect 2285 1041 2315 1067
rect 169 883 199 957
rect 157 867 211 883
rect 157 833 167 867
rect 201 833 211 867
rect 157 817 211 833
rect 169 675 199 817
rect 261 797 291 957
rect 353 883 383 957
rect 341 867 395 883
rect 341 833 351 867
rect 385 833 395 867
rect 341 817 395 833
rect 249 781 303 797
rect 249 747 259 781
rect 293 747 303 781
rect 249 731 303 747
rect 261 675 291 731
rect 353 675 383 817
rect 629 797 659 957
rect 709 867 763 883
rect 709 833 719 867
rect 753 833 763 867
rect 709 817 763 833
rect 617 781 671 797
rect 617 747 627 781
rect 661 747 671 781
rect 617 731 671 747
rect 629 675 659 731
rect 721 675 751 817
rect 813 797 843 957
rect 905 883 935 957
rect 893 867 947 883
rect 893 833 903 867
rect 937 833 947 867
rect 893 817 947 833
rect 801 781 855 797
rect 801 747 811 781
rect 845 747 855 781
rect 801 731 855 747
rect 905 675 935 817
rect 997 797 1027 957
rect 1089 883 1119 957
rect 1457 883 1487 941
rect 1077 867 1131 883
rect 1077 833 1087 867
rect 1121 833 1131 867
rect 1077 817 1131 833
rect 1445 867 1499 883
rect 1445 833 1455 867
rect 1489 833 1499 867
rect 1445 817 1499 833
rect 1549 797 1579 941
rect 1641 883 1671 941
rect 1629 867 1683 883
rect 1629 833 1639 867
rect 1673 833 1683 867
rect 1629 817 1683 833
rect 1733 797 1763 941
rect 1825 883 1855 941
rect 2009 883 2039 941
rect 1813 867 1867 883
rect 1813 833 1823 867
rect 1857 833 1867 867
rect 1813 817 1867 833
rect 1997 867 2051 883
rect 1997 833 2007 867
rect 2041 833 2051 867
rect 1997 817 2051 833
rect 985 781 1039 797
rect 985 747 995 781
rect 1029 747 1039 781
rect 985 731 1039 747
rect 1169 781 1223 797
rect 1169 747 1179 781
rect 1213 747 1223 781
rect 1169 731 1223 747
rect 1537 781 1591 797
rect 1537 747 1547 781
rect 1581 747 1591 781
rect 1537 731 1591 747
rect 1721 781 1775 797
rect 1721 747 1731 781
rect 1765 747 1775 781
rect 1721 731 1775 747
rect 1905 781 1959 797
rect 1905 747 1915 781
rect 1949 747 1959 781
rect 1905 731 1959 747
rect 997 675 1027 731
rect 1181 675 1211 731
rect 1917 675 1947 731
rect 2009 675 2039 817
rect 2101 797 2131 941
rect 2181 867 2235 883
rect 2181 833 2191 867
rect 2225 833 2235 867
rect 2181 817 2235 833
rect 2089 781 2143 797
rect 2089 747 2099 781
rect 2133 747 2143 781
rect 2089 731 2143 747
rect 2101 675 2131 731
rect 2193 675 2223 817
rect 2285 797 2315 941
rect 2273 781 2327 797
rect 2273 747 2283 781
rect 2317 747 2327 781
rect 2273 731 2327 747
rect 169 565 199 591
rect 261 565 291 591
rect 353 565 383 591
rect 629 565 659 591
rect 721 565 751 591
rect 905 565 935 591
rect 997 565 1027 591
rect 1181 565 1211 591
rect 1917 565 1947 591
rect 2009 565 2039 591
rect 2101 565 2131 591
rect 2193 565 2223 591
rect 169 497 199 523
rect 445 497 475 523
rect 537 497 567 523
rect 721 497 751 523
rect 813 497 843 523
rect 997 497 1027 523
rect 1089 497 1119 523
rect 1273 497 1303 523
rect 1365 497 1395 523
rect 1549 497 1579 523
rect 1641 497 1671 523
rect 1917 497 1947 523
rect 2009 497 2039 523
rect 2101 497 2131 523
rect 2193 497 2223 523
rect 169 271 199 389
rect 445 357 475 389
rect 433 341 487 357
rect 433 307 443 341
rect 477 307 487 341
rect 433 291 487 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 173 199 205
rect 445 157 475 291
rect 537 271 567 389
rect 617 341 671 357
rect 617 307 627 341
rect 661 307 671 341
rect 617 291 671 307
rect 525 255 579 271
rect 525 221 535 255
rect 569 221 579 255
rect 525 205 579 221
rect 629 157 659 291
rect 721 271 751 389
rect 813 357 843 389
rect 997 357 1027 389
rect 801 341 855 357
rect 801 307 811 341
rect 845 307 855 341
rect 801 291 855 307
rect 985 341 1039 357
rect 985 307 995 341
rect 1029 307 1039 341
rect 985 291 1039 307
rect 709 255 763 271
rect 709 221 719 255
rect 753 221 763 255
rect 709 205 763 221
rect 721 157 751 205
rect 813 157 843 291
rect 1089 271 1119 389
rect 1169 341 1223 357
rect 1169 307 1179 341
rect 1213 307 1223 341
rect 1169 291 1223 307
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 1077 255 1131 271
rect 1077 221 1087 255
rect 1121 221 1131 255
rect 1077 205 1131 221
rect 905 157 935 205
rect 1181 157 1211 291
rect 1273 271 1303 389
rect 1365 357 1395 389
rect 1549 357 1579 389
rect 1353 341 1407 357
rect 1353 307 1363 341
rect 1397 307 1407 341
rect 1353 291 1407 307
rect 1537 341 1591 357
rect 1537 307 1547 341
rect 1581 307 1591 341
rect 1537 291 1591 307
rect 1261 255 1315 271
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1261 205 1315 221
rect 1273 157 1303 205
rect 1365 157 1395 291
rect 1641 271 1671 389
rect 1917 271 1947 389
rect 2009 357 2039 389
rect 1997 341 2051 357
rect 1997 307 2007 341
rect 2041 307 2051 341
rect 1997 291 2051 307
rect 1445 255 1499 271
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 1445 205 1499 221
rect 1629 255 1683 271
rect 1629 221 1639 255
rect 1673 221 1683 255
rect 1629 205 1683 221
rect 1905 255 1959 271
rect 1905 221 1915 255
rect 1949 221 1959 255
rect 1905 205 1959 221
rect 1457 157 1487 205
rect 1641 157 1671 205
rect 1917 173 1947 205
rect 2009 173 2039 291
rect 2101 271 2131 389
rect 2193 357 2223 389
rect 2181 341 2235 357
rect 2181 307 2191 341
rect 2225 307 2235 341
rect 2181 291 2235 307
rect 2089 255 2143 271
rect 2089 221 2099 255
rect 2133 221 2143 255
rect 2089 205 2143 221
rect 2101 173 2131 205
rect 2193 173 2223 291
rect 169 21 199 47
rect 445 21 475 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 905 21 935 47
rect 1181 21 1211 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1457 21 1487 47
rect 1641 21 1671 47
rect 1917 21 1947 47
rect 2009 21 2039 47
rect 2101 21 2131 47
rect 2193 21 2223 47
<< polycont >>
rect 167 833 201 867
rect 351 833 385 867
rect 259 747 293 781
rect 719 833 753 867
rect 627 747 661 781
rect 903 833 937 867
rect 811 747 845 781
rect 1087 833 1121 867
rect 1455 833 1489 867
rect 1639 833 1673 867
rect 1823 833 1857 867
rect 2007 833 2041 867
rect 995 747 1029 781
rect 1179 747 1213 781
rect 1547 747 1581 781
rect 1731 747 1765 781
rect 1915 747 1949 781
rect 2191 833 2225 867
rect 2099 747 2133 781
rect 2283 747 2317 781
rect 443 307 477 341
rect 167 221 201 255
rect 627 307 661 341
rect 535 221 569 255
rect 811 307 845 341
rect 995 307 1029 341
rect 719 221 753 255
rect 1179 307 1213 341
rect 903 221 937 255
rect 1087 221 1121 255
rect 1363 307 1397 341
rect 1547 307 1581 341
rect 1271 221 1305 255
rect 2007 307 2041 341
rect 1455 221 1489 255
rect 1639 221 1673 255
rect 1915 221 1949 255
rect 2191 307 2225 341
rect 2099 221 2133 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2053 1105
rect 2087 1071 2145 1105
rect 2179 1071 2237 1105
rect 2271 1071 2329 1105
rect 2363 1071 2421 1105
rect 2455 1071 2484 1105
rect 121 1021 155 1071
rect 121 971 155 987
rect 213 1021 247 1037
rect 213 971 247 987
rect 305 1021 339 1037
rect 305 971 339 987
rect 397 1021 431 1037
rect 581 1021 615 1037
rect 673 1021 707 1071
rect 673 971 707 987
rect 765 1021 799 1037
rect 765 971 799 987
rect 857 1021 891 1037
rect 857 971 891 987
rect 949 1021 983 1037
rect 1041 1021 1075 1037
rect 1041 971 1075 987
rect 1133 1021 1167 1071
rect 1133 971 1167 987
rect 1409 1021 1443 1037
rect 1501 1021 1535 1037
rect 1593 1021 1627 1037
rect 1685 1021 1719 1037
rect 1777 1021 1811 1037
rect 1869 1021 1903 1037
rect 1869 971 1903 987
rect 1961 1021 1995 1037
rect 1961 971 1995 987
rect 2053 1021 2087 1071
rect 2053 971 2087 987
rect 2145 1021 2179 1037
rect 2145 971 2179 987
rect 2237 1021 2271 1037
rect 2237 971 2271 987
rect 2329 1021 2363 1037
rect 151 833 167 867
rect 201 833 213 867
rect 247 833 305 867
rect 339 833 351 867
rect 385 833 401 867
rect 703 833 719 867
rect 753 833 765 867
rect 891 833 903 867
rect 937 833 953 867
rect 1071 833 1087 867
rect 1121 833 1133 867
rect 1259 833 1455 867
rect 1489 833 1639 867
rect 1673 833 1689 867
rect 1811 833 1823 867
rect 1857 833 1873 867
rect 1991 833 2007 867
rect 2041 833 2053 867
rect 2175 833 2191 867
rect 2225 833 2237 867
rect 259 781 293 833
rect 243 747 259 781
rect 293 747 309 781
rect 611 747 627 781
rect 661 747 673 781
rect 795 747 811 781
rect 845 747 857 781
rect 979 747 995 781
rect 1029 747 1041 781
rect 1163 747 1179 781
rect 1213 747 1225 781
rect 1351 747 1547 781
rect 1581 747 1731 781
rect 1765 747 1781 781
rect 1903 747 1915 781
rect 1949 747 1965 781
rect 2087 747 2099 781
rect 2133 747 2149 781
rect 2267 747 2283 781
rect 2317 747 2421 781
rect 121 645 155 661
rect 121 561 155 611
rect 213 645 247 661
rect 213 595 247 611
rect 305 645 339 661
rect 305 595 339 611
rect 397 595 431 611
rect 581 595 615 611
rect 673 645 707 661
rect 673 561 707 611
rect 765 645 799 661
rect 765 595 799 611
rect 857 645 891 661
rect 857 595 891 611
rect 949 595 983 611
rect 1041 645 1075 661
rect 1041 595 1075 611
rect 1133 645 1167 661
rect 1133 595 1167 611
rect 1225 645 1259 661
rect 1225 561 1259 611
rect 1869 645 1903 661
rect 1869 561 1903 611
rect 1961 595 1995 611
rect 2053 645 2087 661
rect 2053 561 2087 611
rect 2145 595 2179 611
rect 2237 645 2271 661
rect 2237 561 2271 611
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
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 397 477 431 493
rect 489 477 523 527
rect 489 427 523 443
rect 581 477 615 493
rect 581 427 615 443
rect 673 477 707 493
rect 673 427 707 443
rect 765 477 799 493
rect 857 477 891 493
rect 857 427 891 443
rect 949 477 983 493
rect 949 427 983 443
rect 1041 477 1075 527
rect 1041 427 1075 443
rect 1133 477 1167 493
rect 1133 427 1167 443
rect 1225 477 1259 493
rect 1225 427 1259 443
rect 1317 477 1351 493
rect 1409 477 1443 493
rect 1409 427 1443 443
rect 1501 477 1535 493
rect 1501 427 1535 443
rect 1593 477 1627 527
rect 1593 427 1627 443
rect 1685 477 1719 493
rect 1869 477 1903 493
rect 1961 477 1995 527
rect 1961 427 1995 443
rect 2053 477 2087 493
rect 2145 477 2179 527
rect 2145 427 2179 443
rect 2237 477 2271 493
rect 427 307 443 341
rect 477 307 489 341
rect 611 307 627 341
rect 661 307 673 341
rect 795 307 811 341
rect 845 307 857 341
rect 979 307 995 341
rect 1029 307 1041 341
rect 1167 307 1179 341
rect 1213 307 1229 341
rect 1347 307 1363 341
rect 1397 307 1409 341
rect 1531 307 1547 341
rect 1581 307 1593 341
rect 1991 307 2007 341
rect 2041 307 2133 341
rect 2175 307 2191 341
rect 2225 307 2329 341
rect 673 289 707 307
rect 2099 255 2133 307
rect 151 221 167 255
rect 201 221 213 255
rect 519 221 535 255
rect 569 221 581 255
rect 707 221 719 255
rect 753 221 769 255
rect 887 221 903 255
rect 937 221 949 255
rect 1075 221 1087 255
rect 1121 221 1137 255
rect 1259 221 1271 255
rect 1305 221 1321 255
rect 1439 221 1455 255
rect 1489 221 1501 255
rect 1627 221 1639 255
rect 1673 221 1689 255
rect 1899 221 1915 255
rect 1949 221 1995 255
rect 2083 221 2099 255
rect 2133 221 2145 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 397 51 431 67
rect 489 101 523 117
rect 489 17 523 67
rect 581 101 615 117
rect 581 51 615 67
rect 673 101 707 117
rect 673 51 707 67
rect 765 51 799 67
rect 857 101 891 117
rect 857 51 891 67
rect 949 101 983 117
rect 949 17 983 67
rect 1041 101 1075 117
rect 1041 51 1075 67
rect 1133 101 1167 117
rect 1133 51 1167 67
rect 1225 101 1259 117
rect 1225 51 1259 67
rect 1317 51 1351 67
rect 1409 101 1443 117
rect 1409 51 1443 67
rect 1501 101 1535 117
rect 1501 17 1535 67
rect 1593 101 1627 117
rect 1593 51 1627 67
rect 1685 51 1719 67
rect 1869 51 1903 67
rect 1961 101 1995 117
rect 1961 17 1995 67
rect 2053 51 2087 67
rect 2145 101 2179 117
rect 2145 17 2179 67
rect 2237 51 2271 67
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
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 1317 1071 1351 1105
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
rect 1685 1071 1719 1105
rect 1777 1071 1811 1105
rect 1869 1071 1903 1105
rect 1961 1071 1995 1105
rect 2053 1071 2087 1105
rect 2145 1071 2179 1105
rect 2237 1071 2271 1105
rect 2329 1071 2363 1105
rect 2421 1071 2455 1105
rect 397 987 431 1003
rect 397 969 431 987
rect 581 987 615 1003
rect 581 969 615 987
rect 949 987 983 1003
rect 949 969 983 987
rect 1409 987 1443 1003
rect 1409 969 1443 987
rect 1501 987 1535 1003
rect 1501 969 1535 987
rect 1593 987 1627 1003
rect 1593 969 1627 987
rect 1685 987 1719 1003
rect 1685 969 1719 987
rect 1777 987 1811 1003
rect 1777 969 1811 987
rect 2329 987 2363 1003
rect 2329 969 2363 987
rect 213 833 247 867
rect 305 833 339 867
rect 765 833 799 867
rect 857 833 891 867
rect 1133 833 1167 867
rect 1225 833 1259 867
rect 1777 833 1811 867
rect 2053 833 2087 867
rect 2237 833 2271 867
rect 673 747 707 781
rect 857 747 891 781
rect 1041 747 1075 781
rect 1225 747 1259 781
rect 1317 747 1351 781
rect 1869 747 1903 781
rect 2053 747 2087 781
rect 2421 747 2455 781
rect 397 645 431 663
rect 397 629 431 645
rect 581 645 615 663
rect 581 629 615 645
rect 949 645 983 663
rect 949 629 983 645
rect 1961 645 1995 663
rect 1961 629 1995 645
rect 2145 645 2179 663
rect 2145 629 2179 645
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
rect 121 443 155 459
rect 121 425 155 443
rect 397 443 431 459
rect 397 425 431 443
rect 765 443 799 459
rect 765 425 799 443
rect 1317 443 1351 459
rect 1317 425 1351 443
rect 1685 443 1719 459
rect 1685 425 1719 443
rect 1869 443 1903 459
rect 1869 425 1903 443
rect 2053 443 2087 459
rect 2053 425 2087 443
rect 2237 443 2271 459
rect 2237 425 2271 443
rect 489 307 523 341
rect 673 307 707 341
rect 857 307 891 341
rect 1041 307 1075 341
rect 1133 307 1167 341
rect 1409 307 1443 341
rect 1593 307 1627 341
rect 2329 307 2363 341
rect 213 221 247 255
rect 581 221 615 255
rect 673 221 707 255
rect 949 221 983 255
rect 1041 221 1075 255
rect 1225 221 1259 255
rect 1501 221 1535 255
rect 1593 221 1627 255
rect 2145 221 2179 255
rect 121 101 155 119
rect 121 85 155 101
rect 397 101 431 119
rect 397 85 431 101
rect 765 101 799 119
rect 765 85 799 101
rect 1317 101 1351 119
rect 1317 85 1351 101
rect 1685 101 1719 119
rect 1685 85 1719 101
rect 1869 101 1903 119
rect 1869 85 1903 101
rect 2053 101 2087 119
rect 2053 85 2087 101
rect 2237 101 2271 119
rect 2237 85 2271 101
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
rect 0 1105 2484 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2053 1105
rect 2087 1071 2145 1105
rect 2179 1071 2237 1105
rect 2271 1071 2329 1105
rect 2363 1071 2421 1105
rect 2455 1071 2484 1105
rect 0 1040 2484 1071
rect 382 1003 446 1009
rect 382 969 397 1003
rect 431 969 446 1003
rect 198 824 204 876
rect 256 824 262 876
rect 290 824 296 876
rect 348 824 354 876
rect 382 740 446 969
rect 382 688 388 740
rect 440 688 446 740
rect 382 663 446 688
rect 382 629 397 663
rect 431 629 446 663
rect 382 623 446 629
rect 566 1003 630 1009
rect 566 969 581 1003
rect 615 969 630 1003
rect 566 876 630 969
rect 842 960 848 1012
rect 900 960 906 1012
rect 566 824 572 876
rect 624 824 630 876
rect 750 824 756 876
rect 808 824 814 876
rect 842 867 906 960
rect 842 833 857 867
rect 891 833 906 867
rect 842 827 906 833
rect 934 1003 998 1009
rect 934 969 949 1003
rect 983 969 998 1003
rect 566 663 630 824
rect 934 808 998 969
rect 1394 960 1400 1012
rect 1452 960 1458 1012
rect 1486 1003 1550 1009
rect 1486 969 1501 1003
rect 1535 969 1550 1003
rect 658 756 664 808
rect 716 756 722 808
rect 658 747 673 756
rect 707 747 722 756
rect 658 741 722 747
rect 842 781 906 787
rect 842 747 857 781
rect 891 747 906 781
rect 842 740 906 747
rect 842 688 848 740
rect 900 688 906 740
rect 934 756 940 808
rect 992 756 998 808
rect 566 629 581 663
rect 615 629 630 663
rect 566 623 630 629
rect 934 663 998 756
rect 1026 892 1032 944
rect 1084 892 1090 944
rect 1026 781 1090 892
rect 1118 824 1124 876
rect 1176 824 1182 876
rect 1210 824 1216 876
rect 1268 824 1274 876
rect 1026 747 1041 781
rect 1075 747 1090 781
rect 1026 741 1090 747
rect 1210 781 1274 787
rect 1210 747 1225 781
rect 1259 747 1274 781
rect 1210 740 1274 747
rect 1302 756 1308 808
rect 1360 756 1366 808
rect 1302 747 1317 756
rect 1351 747 1366 756
rect 1302 741 1366 747
rect 1210 688 1216 740
rect 1268 688 1274 740
rect 934 629 949 663
rect 983 629 998 663
rect 934 623 998 629
rect 1486 672 1550 969
rect 1578 1003 1642 1009
rect 1578 969 1593 1003
rect 1627 969 1642 1003
rect 1578 876 1642 969
rect 1578 824 1584 876
rect 1636 824 1642 876
rect 1670 1003 1734 1009
rect 1670 969 1685 1003
rect 1719 969 1734 1003
rect 1670 808 1734 969
rect 1762 960 1768 1012
rect 1820 960 1826 1012
rect 2314 1003 2378 1009
rect 2314 969 2329 1003
rect 2363 969 2378 1003
rect 2038 892 2044 944
rect 2096 892 2102 944
rect 1670 756 1676 808
rect 1728 756 1734 808
rect 1762 867 1826 873
rect 1762 833 1777 867
rect 1811 833 1826 867
rect 1762 740 1826 833
rect 2038 867 2102 892
rect 2314 876 2378 969
rect 2038 833 2053 867
rect 2087 833 2102 867
rect 1854 756 1860 808
rect 1912 756 1918 808
rect 1854 747 1869 756
rect 1903 747 1918 756
rect 1854 741 1918 747
rect 2038 781 2102 833
rect 2222 867 2286 873
rect 2222 833 2237 867
rect 2271 833 2286 867
rect 2038 747 2053 781
rect 2087 747 2102 781
rect 2038 741 2102 747
rect 2130 756 2136 808
rect 2188 756 2194 808
rect 1762 688 1768 740
rect 1820 688 1826 740
rect 1486 620 1492 672
rect 1544 620 1550 672
rect 1946 620 1952 672
rect 2004 620 2010 672
rect 2130 663 2194 756
rect 2130 629 2145 663
rect 2179 629 2194 663
rect 2130 623 2194 629
rect 2222 672 2286 833
rect 2314 824 2320 876
rect 2372 824 2378 876
rect 2406 960 2412 1012
rect 2464 960 2470 1012
rect 2406 781 2470 960
rect 2406 747 2421 781
rect 2455 747 2470 781
rect 2406 741 2470 747
rect 2222 620 2228 672
rect 2280 620 2286 672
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
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 196 170 425
rect 382 416 388 468
rect 440 416 446 468
rect 106 144 112 196
rect 164 144 170 196
rect 106 119 170 144
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 198 255 262 261
rect 198 221 213 255
rect 247 221 262 255
rect 198 128 262 221
rect 198 76 204 128
rect 256 76 262 128
rect 382 119 446 416
rect 566 416 572 468
rect 624 416 630 468
rect 474 341 538 347
rect 474 332 489 341
rect 523 332 538 341
rect 474 280 480 332
rect 532 280 538 332
rect 566 255 630 416
rect 750 459 814 465
rect 750 425 765 459
rect 799 425 814 459
rect 658 348 664 400
rect 716 348 722 400
rect 658 341 722 348
rect 658 307 673 341
rect 707 307 722 341
rect 658 301 722 307
rect 750 332 814 425
rect 934 416 940 468
rect 992 416 998 468
rect 750 280 756 332
rect 808 280 814 332
rect 566 221 581 255
rect 615 221 630 255
rect 566 215 630 221
rect 658 255 722 261
rect 658 221 673 255
rect 707 221 722 255
rect 382 85 397 119
rect 431 85 446 119
rect 382 79 446 85
rect 658 128 722 221
rect 658 76 664 128
rect 716 76 722 128
rect 750 119 814 280
rect 842 341 906 347
rect 842 307 857 341
rect 891 307 906 341
rect 842 196 906 307
rect 934 255 998 416
rect 1118 416 1124 468
rect 1176 416 1182 468
rect 1026 348 1032 400
rect 1084 348 1090 400
rect 1026 341 1090 348
rect 1026 307 1041 341
rect 1075 307 1090 341
rect 1026 301 1090 307
rect 1118 341 1182 416
rect 1118 307 1133 341
rect 1167 307 1182 341
rect 1118 301 1182 307
rect 1302 459 1366 465
rect 1302 425 1317 459
rect 1351 425 1366 459
rect 934 221 949 255
rect 983 221 998 255
rect 934 215 998 221
rect 1026 212 1032 264
rect 1084 212 1090 264
rect 1210 255 1274 261
rect 1210 221 1225 255
rect 1259 221 1274 255
rect 842 144 848 196
rect 900 144 906 196
rect 1210 196 1274 221
rect 1210 144 1216 196
rect 1268 144 1274 196
rect 1302 196 1366 425
rect 1578 416 1584 468
rect 1636 416 1642 468
rect 1302 144 1308 196
rect 1360 144 1366 196
rect 750 85 765 119
rect 799 85 814 119
rect 750 79 814 85
rect 1302 119 1366 144
rect 1302 85 1317 119
rect 1351 85 1366 119
rect 1302 79 1366 85
rect 1394 341 1458 347
rect 1394 307 1409 341
rect 1443 307 1458 341
rect 1394 128 1458 307
rect 1578 341 1642 416
rect 1578 307 1593 341
rect 1627 307 1642 341
rect 1578 301 1642 307
rect 1670 459 1734 465
rect 1670 425 1685 459
rect 1719 425 1734 459
rect 1670 264 1734 425
rect 1486 212 1492 264
rect 1544 212 1550 264
rect 1578 255 1642 261
rect 1578 221 1593 255
rect 1627 221 1642 255
rect 1578 196 1642 221
rect 1578 144 1584 196
rect 1636 144 1642 196
rect 1670 212 1676 264
rect 1728 212 1734 264
rect 1394 76 1400 128
rect 1452 76 1458 128
rect 1670 119 1734 212
rect 1670 85 1685 119
rect 1719 85 1734 119
rect 1670 79 1734 85
rect 1854 459 1918 465
rect 1854 425 1869 459
rect 1903 425 1918 459
rect 1854 128 1918 425
rect 1854 76 1860 128
rect 1912 76 1918 128
rect 2038 459 2102 465
rect 2038 425 2053 459
rect 2087 425 2102 459
rect 2038 119 2102 425
rect 2222 459 2286 465
rect 2222 425 2237 459
rect 2271 425 2286 459
rect 2130 255 2194 261
rect 2130 221 2145 255
rect 2179 221 2194 255
rect 2130 196 2194 221
rect 2130 144 2136 196
rect 2188 144 2194 196
rect 2038 85 2053 119
rect 2087 85 2102 119
rect 2038 79 2102 85
rect 2222 119 2286 425
rect 2314 348 2320 400
rect 2372 348 2378 400
rect 2314 341 2378 348
rect 2314 307 2329 341
rect 2363 307 2378 341
rect 2314 301 2378 307
rect 2222 85 2237 119
rect 2271 85 2286 119
rect 2222 79 2286 85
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
rect 204 867 256 876
rect 204 833 213 867
rect 213 833 247 867
rect 247 833 256 867
rect 204 824 256 833
rect 296 867 348 876
rect 296 833 305 867
rect 305 833 339 867
rect 339 833 348 867
rect 296 824 348 833
rect 388 688 440 740
rect 848 960 900 1012
rect 572 824 624 876
rect 756 867 808 876
rect 756 833 765 867
rect 765 833 799 867
rect 799 833 808 867
rect 756 824 808 833
rect 1400 1003 1452 1012
rect 1400 969 1409 1003
rect 1409 969 1443 1003
rect 1443 969 1452 1003
rect 1400 960 1452 969
rect 664 781 716 808
rect 664 756 673 781
rect 673 756 707 781
rect 707 756 716 781
rect 848 688 900 740
rect 940 756 992 808
rect 1032 892 1084 944
rect 1124 867 1176 876
rect 1124 833 1133 867
rect 1133 833 1167 867
rect 1167 833 1176 867
rect 1124 824 1176 833
rect 1216 867 1268 876
rect 1216 833 1225 867
rect 1225 833 1259 867
rect 1259 833 1268 867
rect 1216 824 1268 833
rect 1308 781 1360 808
rect 1308 756 1317 781
rect 1317 756 1351 781
rect 1351 756 1360 781
rect 1216 688 1268 740
rect 1584 824 1636 876
rect 1768 1003 1820 1012
rect 1768 969 1777 1003
rect 1777 969 1811 1003
rect 1811 969 1820 1003
rect 1768 960 1820 969
rect 2044 892 2096 944
rect 1676 756 1728 808
rect 1860 781 1912 808
rect 1860 756 1869 781
rect 1869 756 1903 781
rect 1903 756 1912 781
rect 2136 756 2188 808
rect 1768 688 1820 740
rect 1492 620 1544 672
rect 1952 663 2004 672
rect 1952 629 1961 663
rect 1961 629 1995 663
rect 1995 629 2004 663
rect 1952 620 2004 629
rect 2320 824 2372 876
rect 2412 960 2464 1012
rect 2228 620 2280 672
rect 388 459 440 468
rect 388 425 397 459
rect 397 425 431 459
rect 431 425 440 459
rect 388 416 440 425
rect 112 144 164 196
rect 204 76 256 128
rect 572 416 624 468
rect 480 307 489 332
rect 489 307 523 332
rect 523 307 532 332
rect 480 280 532 307
rect 664 348 716 400
rect 940 416 992 468
rect 756 280 808 332
rect 664 76 716 128
rect 1124 416 1176 468
rect 1032 348 1084 400
rect 1032 255 1084 264
rect 1032 221 1041 255
rect 1041 221 1075 255
rect 1075 221 1084 255
rect 1032 212 1084 221
rect 848 144 900 196
rect 1216 144 1268 196
rect 1584 416 1636 468
rect 1308 144 1360 196
rect 1492 255 1544 264
rect 1492 221 1501 255
rect 1501 221 1535 255
rect 1535 221 1544 255
rect 1492 212 1544 221
rect 1584 144 1636 196
rect 1676 212 1728 264
rect 1400 76 1452 128
rect 1860 119 1912 128
rect 1860 85 1869 119
rect 1869 85 1903 119
rect 1903 85 1912 119
rect 1860 76 1912 85
rect 2136 144 2188 196
rect 2320 348 2372 400
<< metal2 >>
rect 842 1000 848 1012
rect 32 972 848 1000
rect 32 116 60 972
rect 842 960 848 972
rect 900 960 906 1012
rect 1394 960 1400 1012
rect 1452 1000 1458 1012
rect 1762 1000 1768 1012
rect 1452 972 1768 1000
rect 1452 960 1458 972
rect 1762 960 1768 972
rect 1820 960 1826 1012
rect 2406 960 2412 1012
rect 2464 960 2470 1012
rect 1026 932 1032 944
rect 124 904 1032 932
rect 124 196 152 904
rect 1026 892 1032 904
rect 1084 932 1090 944
rect 2038 932 2044 944
rect 1084 904 2044 932
rect 1084 892 1090 904
rect 2038 892 2044 904
rect 2096 892 2102 944
rect 198 824 204 876
rect 256 864 262 876
rect 290 864 296 876
rect 256 836 296 864
rect 256 824 262 836
rect 290 824 296 836
rect 348 824 354 876
rect 566 824 572 876
rect 624 864 630 876
rect 750 864 756 876
rect 624 836 756 864
rect 624 824 630 836
rect 750 824 756 836
rect 808 864 814 876
rect 1118 864 1124 876
rect 808 836 1124 864
rect 808 824 814 836
rect 1118 824 1124 836
rect 1176 864 1182 876
rect 1210 864 1216 876
rect 1176 836 1216 864
rect 1176 824 1182 836
rect 1210 824 1216 836
rect 1268 824 1274 876
rect 1578 824 1584 876
rect 1636 864 1642 876
rect 2314 864 2320 876
rect 1636 836 2320 864
rect 1636 824 1642 836
rect 2314 824 2320 836
rect 2372 824 2378 876
rect 216 388 244 824
rect 658 756 664 808
rect 716 796 722 808
rect 934 796 940 808
rect 716 768 940 796
rect 716 756 722 768
rect 934 756 940 768
rect 992 796 998 808
rect 1302 796 1308 808
rect 992 768 1308 796
rect 992 756 998 768
rect 1302 756 1308 768
rect 1360 756 1366 808
rect 1670 756 1676 808
rect 1728 796 1734 808
rect 1854 796 1860 808
rect 1728 768 1860 796
rect 1728 756 1734 768
rect 1854 756 1860 768
rect 1912 796 1918 808
rect 2130 796 2136 808
rect 1912 768 2136 796
rect 1912 756 1918 768
rect 2130 756 2136 768
rect 2188 756 2194 808
rect 382 688 388 740
rect 440 728 446 740
rect 842 728 848 740
rect 440 700 848 728
rect 440 688 446 700
rect 842 688 848 700
rect 900 728 906 740
rect 1210 728 1216 740
rect 900 700 1216 728
rect 900 688 906 700
rect 1210 688 1216 700
rect 1268 688 1274 740
rect 1762 728 1768 740
rect 1320 700 1768 728
rect 382 416 388 468
rect 440 456 446 468
rect 566 456 572 468
rect 440 428 572 456
rect 440 416 446 428
rect 566 416 572 428
rect 624 456 630 468
rect 934 456 940 468
rect 624 428 940 456
rect 624 416 630 428
rect 934 416 940 428
rect 992 456 998 468
rect 1118 456 1124 468
rect 992 428 1124 456
rect 992 416 998 428
rect 1118 416 1124 428
rect 1176 456 1182 468
rect 1320 456 1348 700
rect 1762 688 1768 700
rect 1820 688 1826 740
rect 1486 620 1492 672
rect 1544 660 1550 672
rect 1946 660 1952 672
rect 1544 632 1952 660
rect 1544 620 1550 632
rect 1578 456 1584 468
rect 1176 428 1584 456
rect 1176 416 1182 428
rect 1578 416 1584 428
rect 1636 416 1642 468
rect 658 388 664 400
rect 216 360 664 388
rect 658 348 664 360
rect 716 388 722 400
rect 1026 388 1032 400
rect 716 360 1032 388
rect 716 348 722 360
rect 1026 348 1032 360
rect 1084 348 1090 400
rect 1688 388 1716 632
rect 1946 620 1952 632
rect 2004 660 2010 672
rect 2222 660 2228 672
rect 2004 632 2228 660
rect 2004 620 2010 632
rect 2222 620 2228 632
rect 2280 620 2286 672
rect 2314 388 2320 400
rect 1688 360 2320 388
rect 2314 348 2320 360
rect 2372 348 2378 400
rect 474 280 480 332
rect 532 320 538 332
rect 750 320 756 332
rect 532 292 756 320
rect 532 280 538 292
rect 750 280 756 292
rect 808 320 814 332
rect 2424 320 2452 960
rect 808 292 2452 320
rect 808 280 814 292
rect 1026 212 1032 264
rect 1084 252 1090 264
rect 1486 252 1492 264
rect 1084 224 1492 252
rect 1084 212 1090 224
rect 1486 212 1492 224
rect 1544 252 1550 264
rect 1670 252 1676 264
rect 1544 224 1676 252
rect 1544 212 1550 224
rect 1670 212 1676 224
rect 1728 212 1734 264
rect 106 144 112 196
rect 164 184 170 196
rect 842 184 848 196
rect 164 156 848 184
rect 164 144 170 156
rect 842 144 848 156
rect 900 184 906 196
rect 1210 184 1216 196
rect 900 156 1216 184
rect 900 144 906 156
rect 1210 144 1216 156
rect 1268 144 1274 196
rect 1302 144 1308 196
rect 1360 184 1366 196
rect 1578 184 1584 196
rect 1360 156 1584 184
rect 1360 144 1366 156
rect 1578 144 1584 156
rect 1636 184 1642 196
rect 2130 184 2136 196
rect 1636 156 2136 184
rect 1636 144 1642 156
rect 2130 144 2136 156
rect 2188 144 2194 196
rect 198 116 204 128
rect 32 88 204 116
rect 198 76 204 88
rect 256 116 262 128
rect 658 116 664 128
rect 256 88 664 116
rect 256 76 262 88
rect 658 76 664 88
rect 716 116 722 128
rect 1394 116 1400 128
rect 716 88 1400 116
rect 716 76 722 88
rect 1394 76 1400 88
rect 1452 116 1458 128
rect 1854 116 1860 128
rect 1452 88 1860 116
rect 1452 76 1458 88
rect 1854 76 1860 88
rect 1912 76 1918 128
<< labels >>
rlabel viali 966 986 966 986 0 CQ
rlabel locali 1915 221 1995 255 0 CLK
port 1 nsew clock input
rlabel locali 627 307 707 341 0 D
port 2 nsew signal input
rlabel locali 2053 51 2087 67 0 Q
port 3 nsew signal output
rlabel locali 2237 51 2271 67 0 WARN
port 4 nsew signal output
rlabel metal1 0 496 2484 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 6 nsew power bidirectional abutment
rlabel metal1 0 -48 2484 48 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 0 1040 2484 1136 0 VGND
port 7 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 8 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2484 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_HVTP 533 544 1307 838
string MASKHINTS_LVTN 1361 885 2484 1126
string MASKHINTS_NSDM 0 885 2484 1126 0 -38 2484 203
string MASKHINTS_PSDM 0 271 2484 817
<< end >>
