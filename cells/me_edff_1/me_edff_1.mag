magic
tech sky130A
magscale 1 2
timestamp 1797574679
<< checkpaint >>
rect -1260 2087 3836 2396
rect -1298 -999 3874 2087
rect -1260 -1308 3836 -999
<< nwell >>
rect -38 261 2614 827
<< pwell >>
rect 0 827 2576 1088
rect 0 0 2576 261
<< scnmos >>
rect 169 957 199 1041
rect 261 957 291 1041
rect 537 915 567 1041
rect 721 915 751 1041
rect 813 915 843 1041
rect 905 915 935 1041
rect 997 915 1027 1041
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
<< scpmos >>
rect 169 591 199 675
rect 261 591 291 675
rect 2009 591 2039 675
rect 2101 591 2131 675
rect 2193 591 2223 675
rect 2285 591 2315 675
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
<< scpmoshvt >>
rect 537 591 567 699
rect 629 591 659 699
rect 813 591 843 699
rect 905 591 935 699
rect 1089 591 1119 699
rect 1181 591 1211 699
rect 1273 591 1303 699
<< nmoslvt >>
rect 1549 941 1579 1041
rect 1641 941 1671 1041
rect 1733 941 1763 1041
rect 1825 941 1855 1041
rect 1917 941 1947 1041
rect 2101 941 2131 1041
rect 2193 941 2223 1041
rect 2377 941 2407 1041
<< ndiff >>
rect 109 1021 169 1041
rect 109 987 121 1021
rect 155 987 169 1021
rect 109 957 169 987
rect 199 1021 261 1041
rect 199 987 213 1021
rect 247 987 261 1021
rect 199 957 261 987
rect 291 1021 351 1041
rect 291 987 305 1021
rect 339 987 351 1021
rect 291 957 351 987
rect 477 1021 537 1041
rect 477 987 489 1021
rect 523 987 537 1021
rect 477 915 537 987
rect 567 1021 721 1041
rect 567 987 581 1021
rect 615 987 673 1021
rect 707 987 721 1021
rect 567 915 721 987
rect 751 1021 813 1041
rect 751 987 765 1021
rect 799 987 813 1021
rect 751 915 813 987
rect 843 1021 905 1041
rect 843 987 857 1021
rect 891 987 905 1021
rect 843 915 905 987
rect 935 1021 997 1041
rect 935 987 949 1021
rect 983 987 997 1021
rect 935 915 997 987
rect 1027 1021 1087 1041
rect 1027 987 1041 1021
rect 1075 987 1087 1021
rect 1027 915 1087 987
rect 1489 1021 1549 1041
rect 1489 987 1501 1021
rect 1535 987 1549 1021
rect 1489 941 1549 987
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
rect 1855 1021 1917 1041
rect 1855 987 1869 1021
rect 1903 987 1917 1021
rect 1855 941 1917 987
rect 1947 1021 2101 1041
rect 1947 987 1961 1021
rect 1995 987 2053 1021
rect 2087 987 2101 1021
rect 1947 941 2101 987
rect 2131 1021 2193 1041
rect 2131 987 2145 1021
rect 2179 987 2193 1021
rect 2131 941 2193 987
rect 2223 1021 2377 1041
rect 2223 987 2237 1021
rect 2271 987 2329 1021
rect 2363 987 2377 1021
rect 2223 941 2377 987
rect 2407 1021 2467 1041
rect 2407 987 2421 1021
rect 2455 987 2467 1021
rect 2407 941 2467 987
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
rect 2039 101 2099 173
rect 2039 67 2053 101
rect 2087 67 2099 101
rect 2039 47 2099 67
<< pdiff >>
rect 109 645 169 675
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 261 675
rect 199 611 213 645
rect 247 611 261 645
rect 199 591 261 611
rect 291 645 351 675
rect 291 611 305 645
rect 339 611 351 645
rect 291 591 351 611
rect 477 645 537 699
rect 477 611 489 645
rect 523 611 537 645
rect 477 591 537 611
rect 567 645 629 699
rect 567 611 581 645
rect 615 611 629 645
rect 567 591 629 611
rect 659 645 813 699
rect 659 611 673 645
rect 707 611 765 645
rect 799 611 813 645
rect 659 591 813 611
rect 843 645 905 699
rect 843 611 857 645
rect 891 611 905 645
rect 843 591 905 611
rect 935 645 1089 699
rect 935 611 949 645
rect 983 611 1041 645
rect 1075 611 1089 645
rect 935 591 1089 611
rect 1119 645 1181 699
rect 1119 611 1133 645
rect 1167 611 1181 645
rect 1119 591 1181 611
rect 1211 645 1273 699
rect 1211 611 1225 645
rect 1259 611 1273 645
rect 1211 591 1273 611
rect 1303 645 1363 699
rect 1303 611 1317 645
rect 1351 611 1363 645
rect 1303 591 1363 611
rect 1949 645 2009 675
rect 1949 611 1961 645
rect 1995 611 2009 645
rect 1949 591 2009 611
rect 2039 645 2101 675
rect 2039 611 2053 645
rect 2087 611 2101 645
rect 2039 591 2101 611
rect 2131 645 2193 675
rect 2131 611 2145 645
rect 2179 611 2193 645
rect 2131 591 2193 611
rect 2223 645 2285 675
rect 2223 611 2237 645
rect 2271 611 2285 645
rect 2223 591 2285 611
rect 2315 645 2375 675
rect 2315 611 2329 645
rect 2363 611 2375 645
rect 2315 591 2375 611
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
rect 2039 477 2099 497
rect 2039 443 2053 477
rect 2087 443 2099 477
rect 2039 389 2099 443
<< ndiffc >>
rect 121 987 155 1021
rect 213 987 247 1021
rect 305 987 339 1021
rect 489 987 523 1021
rect 581 987 615 1021
rect 673 987 707 1021
rect 765 987 799 1021
rect 857 987 891 1021
rect 949 987 983 1021
rect 1041 987 1075 1021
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
rect 2421 987 2455 1021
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
<< pdiffc >>
rect 121 611 155 645
rect 213 611 247 645
rect 305 611 339 645
rect 489 611 523 645
rect 581 611 615 645
rect 673 611 707 645
rect 765 611 799 645
rect 857 611 891 645
rect 949 611 983 645
rect 1041 611 1075 645
rect 1133 611 1167 645
rect 1225 611 1259 645
rect 1317 611 1351 645
rect 1961 611 1995 645
rect 2053 611 2087 645
rect 2145 611 2179 645
rect 2237 611 2271 645
rect 2329 611 2363 645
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
<< poly >>
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 537 1041 567 1067
rect 721 1041 751 1067
rect 813 1041 843 1067
rect 905 1041 935 1067
rect 997 1041 1027 1067
rect 1549 1041 1579 1067
rect 1641 1041 1671 1067
rect 1733 1041 1763 1067
rect 1825 1041 1855 1067
rect 1917 1041 1947 1067
rect 2101 1041 2131 1067
rect 2193 1041 2223 1067
rect 2377 1041 2407 1067
rect 169 797 199 957
rect 261 883 291 957
rect 249 867 303 883
rect 249 833 259 867
rect 293 833 303 867
rect 249 817 303 833
rect 157 781 211 797
rect 157 747 167 781
rect 201 747 211 781
rect 157 731 211 747
rect 169 675 199 731
rect 261 675 291 817
rect 537 797 567 915
rect 617 867 671 883
rect 617 833 627 867
rect 661 833 671 867
rect 617 817 671 833
rect 525 781 579 797
rect 525 747 535 781
rect 569 747 579 781
rect 525 731 579 747
rect 537 699 567 731
rect 629 699 659 817
rect 721 797 751 915
rect 813 883 843 915
rect 801 867 855 883
rect 801 833 811 867
rect 845 833 855 867
rect 801 817 855 833
rect 709 781 763 797
rect 709 747 719 781
rect 753 747 763 781
rect 709 731 763 747
rect 813 699 843 817
rect 905 797 935 915
rect 997 883 1027 915
rect 1549 883 1579 941
rect 985 867 1039 883
rect 985 833 995 867
rect 1029 833 1039 867
rect 985 817 1039 833
rect 1537 867 1591 883
rect 1537 833 1547 867
rect 1581 833 1591 867
rect 1537 817 1591 833
rect 1641 797 1671 941
rect 1733 883 1763 941
rect 1721 867 1775 883
rect 1721 833 1731 867
rect 1765 833 1775 867
rect 1721 817 1775 833
rect 1825 797 1855 941
rect 1917 883 1947 941
rect 2101 883 2131 941
rect 1905 867 1959 883
rect 1905 833 1915 867
rect 1949 833 1959 867
rect 1905 817 1959 833
rect 2089 867 2143 883
rect 2089 833 2099 867
rect 2133 833 2143 867
rect 2089 817 2143 833
rect 893 781 947 797
rect 893 747 903 781
rect 937 747 947 781
rect 893 731 947 747
rect 1077 781 1131 797
rect 1077 747 1087 781
rect 1121 779 1131 781
rect 1261 781 1315 797
rect 1121 749 1211 779
rect 1121 747 1131 749
rect 1077 731 1131 747
rect 905 699 935 731
rect 1089 699 1119 731
rect 1181 699 1211 749
rect 1261 747 1271 781
rect 1305 747 1315 781
rect 1261 731 1315 747
rect 1629 781 1683 797
rect 1629 747 1639 781
rect 1673 747 1683 781
rect 1629 731 1683 747
rect 1813 781 1867 797
rect 1813 747 1823 781
rect 1857 747 1867 781
rect 1813 731 1867 747
rect 1997 781 2051 797
rect 1997 747 2007 781
rect 2041 747 2051 781
rect 1997 731 2051 747
rect 1273 699 1303 731
rect 2009 675 2039 731
rect 2101 675 2131 817
rect 2193 797 2223 941
rect 2273 867 2327 883
rect 2273 833 2283 867
rect 2317 833 2327 867
rect 2273 817 2327 833
rect 2181 781 2235 797
rect 2181 747 2191 781
rect 2225 747 2235 781
rect 2181 731 2235 747
rect 2193 675 2223 731
rect 2285 675 2315 817
rect 2377 797 2407 941
rect 2365 781 2419 797
rect 2365 747 2375 781
rect 2409 747 2419 781
rect 2365 731 2419 747
rect 169 565 199 591
rect 261 565 291 591
rect 537 565 567 591
rect 629 565 659 591
rect 813 565 843 591
rect 905 565 935 591
rect 1089 565 1119 591
rect 1181 565 1211 591
rect 1273 565 1303 591
rect 2009 565 2039 591
rect 2101 565 2131 591
rect 2193 565 2223 591
rect 2285 565 2315 591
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
rect 1917 357 1947 389
rect 1905 341 1959 357
rect 1905 307 1915 341
rect 1949 307 1959 341
rect 1905 291 1959 307
rect 1445 255 1499 271
rect 1445 221 1455 255
rect 1489 221 1499 255
rect 1445 205 1499 221
rect 1629 255 1683 271
rect 1629 221 1639 255
rect 1673 221 1683 255
rect 1629 205 1683 221
rect 1457 157 1487 205
rect 1641 157 1671 205
rect 1917 173 1947 291
rect 2009 271 2039 389
rect 1997 255 2051 271
rect 1997 221 2007 255
rect 2041 221 2051 255
rect 1997 205 2051 221
rect 2009 173 2039 205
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
<< polycont >>
rect 259 833 293 867
rect 167 747 201 781
rect 627 833 661 867
rect 535 747 569 781
rect 811 833 845 867
rect 719 747 753 781
rect 995 833 1029 867
rect 1547 833 1581 867
rect 1731 833 1765 867
rect 1915 833 1949 867
rect 2099 833 2133 867
rect 903 747 937 781
rect 1087 747 1121 781
rect 1271 747 1305 781
rect 1639 747 1673 781
rect 1823 747 1857 781
rect 2007 747 2041 781
rect 2283 833 2317 867
rect 2191 747 2225 781
rect 2375 747 2409 781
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
rect 1915 307 1949 341
rect 1455 221 1489 255
rect 1639 221 1673 255
rect 2007 221 2041 255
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
rect 2455 1071 2513 1105
rect 2547 1071 2576 1105
rect 121 1021 155 1037
rect 213 1021 247 1071
rect 213 971 247 987
rect 305 1021 339 1037
rect 489 1021 523 1037
rect 581 1021 615 1071
rect 581 971 615 987
rect 673 1021 707 1037
rect 673 971 707 987
rect 765 1021 799 1037
rect 765 971 799 987
rect 857 1021 891 1037
rect 949 1021 983 1037
rect 949 971 983 987
rect 1041 1021 1075 1071
rect 1041 971 1075 987
rect 1501 1021 1535 1037
rect 1593 1021 1627 1037
rect 1685 1021 1719 1037
rect 1777 1021 1811 1037
rect 1869 1021 1903 1037
rect 1961 1021 1995 1037
rect 1961 971 1995 987
rect 2053 1021 2087 1037
rect 2053 971 2087 987
rect 2145 1021 2179 1071
rect 2145 971 2179 987
rect 2237 1021 2271 1037
rect 2237 971 2271 987
rect 2329 1021 2363 1037
rect 2329 971 2363 987
rect 2421 1021 2455 1037
rect 247 833 259 867
rect 293 833 309 867
rect 611 833 627 867
rect 661 833 673 867
rect 799 833 811 867
rect 845 833 861 867
rect 979 833 995 867
rect 1029 833 1041 867
rect 1167 833 1547 867
rect 1581 833 1731 867
rect 1765 833 1781 867
rect 1903 833 1915 867
rect 1949 833 1965 867
rect 2083 833 2099 867
rect 2133 833 2145 867
rect 2267 833 2283 867
rect 2317 833 2329 867
rect 151 747 167 781
rect 201 747 213 781
rect 519 747 535 781
rect 569 747 581 781
rect 703 747 719 781
rect 753 747 765 781
rect 887 747 903 781
rect 937 747 949 781
rect 1071 747 1087 781
rect 1121 747 1133 781
rect 1259 747 1271 781
rect 1305 747 1321 781
rect 1443 747 1639 781
rect 1673 747 1823 781
rect 1857 747 1873 781
rect 1995 747 2007 781
rect 2041 747 2057 781
rect 2179 747 2191 781
rect 2225 747 2241 781
rect 2363 747 2375 781
rect 2409 747 2425 781
rect 1409 663 1443 747
rect 121 595 155 611
rect 213 645 247 661
rect 213 561 247 611
rect 305 595 339 611
rect 489 595 523 611
rect 581 645 615 661
rect 581 561 615 611
rect 673 645 707 661
rect 673 595 707 611
rect 765 645 799 661
rect 765 595 799 611
rect 857 595 891 611
rect 949 645 983 661
rect 949 595 983 611
rect 1041 645 1075 661
rect 1041 595 1075 611
rect 1133 645 1167 661
rect 1133 561 1167 611
rect 1225 645 1259 661
rect 1225 595 1259 611
rect 1317 645 1443 663
rect 1351 629 1443 645
rect 1961 645 1995 661
rect 1317 595 1351 611
rect 1961 561 1995 611
rect 2053 595 2087 611
rect 2145 645 2179 661
rect 2145 561 2179 611
rect 2237 595 2271 611
rect 2329 645 2363 661
rect 2329 561 2363 611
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
rect 2547 527 2576 561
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
rect 1899 307 1915 341
rect 1949 307 1961 341
rect 673 289 707 307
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
rect 1961 221 2007 255
rect 2041 221 2547 255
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
rect 2547 -17 2576 17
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
rect 2513 1071 2547 1105
rect 121 987 155 1003
rect 121 969 155 987
rect 305 987 339 1003
rect 305 969 339 987
rect 489 987 523 1003
rect 489 969 523 987
rect 857 987 891 1003
rect 857 969 891 987
rect 1501 987 1535 1003
rect 1501 969 1535 987
rect 1593 987 1627 1003
rect 1593 969 1627 987
rect 1685 987 1719 1003
rect 1685 969 1719 987
rect 1777 987 1811 1003
rect 1777 969 1811 987
rect 1869 987 1903 1003
rect 1869 969 1903 987
rect 2421 987 2455 1003
rect 2421 969 2455 987
rect 213 833 247 867
rect 673 833 707 867
rect 765 833 799 867
rect 1041 833 1075 867
rect 1133 833 1167 867
rect 1869 833 1903 867
rect 2145 833 2179 867
rect 2329 833 2363 867
rect 213 747 247 781
rect 581 747 615 781
rect 765 747 799 781
rect 949 747 983 781
rect 1133 747 1167 781
rect 1225 747 1259 781
rect 1409 747 1443 781
rect 1961 747 1995 781
rect 2145 747 2179 781
rect 2329 747 2363 781
rect 121 645 155 663
rect 121 629 155 645
rect 305 645 339 663
rect 305 629 339 645
rect 489 645 523 663
rect 489 629 523 645
rect 857 645 891 663
rect 857 629 891 645
rect 2053 645 2087 663
rect 2053 629 2087 645
rect 2237 645 2271 663
rect 2237 629 2271 645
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
rect 489 307 523 341
rect 673 307 707 341
rect 857 307 891 341
rect 1041 307 1075 341
rect 1133 307 1167 341
rect 1409 307 1443 341
rect 1593 307 1627 341
rect 1961 307 1995 341
rect 213 221 247 255
rect 581 221 615 255
rect 673 221 707 255
rect 949 221 983 255
rect 1041 221 1075 255
rect 1225 221 1259 255
rect 1501 221 1535 255
rect 1593 221 1627 255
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
<< metal1 >>
rect 0 1105 2576 1136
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
rect 2455 1071 2513 1105
rect 2547 1071 2576 1105
rect 0 1040 2576 1071
rect 106 1003 170 1009
rect 106 969 121 1003
rect 155 969 170 1003
rect 106 663 170 969
rect 290 1003 354 1009
rect 290 969 305 1003
rect 339 969 354 1003
rect 198 892 204 944
rect 256 892 262 944
rect 198 867 262 892
rect 198 833 213 867
rect 247 833 262 867
rect 198 827 262 833
rect 290 876 354 969
rect 290 824 296 876
rect 348 824 354 876
rect 106 629 121 663
rect 155 629 170 663
rect 106 623 170 629
rect 198 781 262 787
rect 198 747 213 781
rect 247 747 262 781
rect 198 672 262 747
rect 198 620 204 672
rect 256 620 262 672
rect 290 663 354 824
rect 290 629 305 663
rect 339 629 354 663
rect 290 623 354 629
rect 474 960 480 1012
rect 532 960 538 1012
rect 474 663 538 960
rect 658 960 664 1012
rect 716 960 722 1012
rect 658 867 722 960
rect 842 1003 906 1009
rect 842 969 857 1003
rect 891 969 906 1003
rect 658 833 673 867
rect 707 833 722 867
rect 658 827 722 833
rect 750 892 756 944
rect 808 892 814 944
rect 750 867 814 892
rect 750 833 765 867
rect 799 833 814 867
rect 750 827 814 833
rect 842 808 906 969
rect 1026 960 1032 1012
rect 1084 960 1090 1012
rect 566 756 572 808
rect 624 756 630 808
rect 566 747 581 756
rect 615 747 630 756
rect 566 741 630 747
rect 750 781 814 787
rect 750 747 765 781
rect 799 747 814 781
rect 750 740 814 747
rect 750 688 756 740
rect 808 688 814 740
rect 842 756 848 808
rect 900 756 906 808
rect 474 629 489 663
rect 523 629 538 663
rect 474 623 538 629
rect 842 663 906 756
rect 934 824 940 876
rect 992 824 998 876
rect 1026 867 1090 960
rect 1026 833 1041 867
rect 1075 833 1090 867
rect 1026 827 1090 833
rect 1118 960 1124 1012
rect 1176 960 1182 1012
rect 1486 960 1492 1012
rect 1544 960 1550 1012
rect 1578 1003 1642 1009
rect 1578 969 1593 1003
rect 1627 969 1642 1003
rect 1118 867 1182 960
rect 1578 944 1642 969
rect 1578 892 1584 944
rect 1636 892 1642 944
rect 1670 1003 1734 1009
rect 1670 969 1685 1003
rect 1719 969 1734 1003
rect 1118 833 1133 867
rect 1167 833 1182 867
rect 1118 827 1182 833
rect 934 781 998 824
rect 1210 824 1216 876
rect 1268 824 1274 876
rect 934 747 949 781
rect 983 747 998 781
rect 934 741 998 747
rect 1118 781 1182 787
rect 1118 747 1133 781
rect 1167 747 1182 781
rect 1118 740 1182 747
rect 1210 781 1274 824
rect 1670 808 1734 969
rect 1210 747 1225 781
rect 1259 747 1274 781
rect 1210 741 1274 747
rect 1394 756 1400 808
rect 1452 756 1458 808
rect 1670 756 1676 808
rect 1728 756 1734 808
rect 1762 1003 1826 1009
rect 1762 969 1777 1003
rect 1811 969 1826 1003
rect 1394 747 1409 756
rect 1443 747 1458 756
rect 1394 741 1458 747
rect 1118 688 1124 740
rect 1176 688 1182 740
rect 842 629 857 663
rect 891 629 906 663
rect 842 623 906 629
rect 1762 672 1826 969
rect 1854 960 1860 1012
rect 1912 960 1918 1012
rect 2406 1003 2470 1009
rect 2406 969 2421 1003
rect 2455 969 2470 1003
rect 2038 892 2044 944
rect 2096 892 2102 944
rect 1854 867 1918 873
rect 1854 833 1869 867
rect 1903 833 1918 867
rect 1854 740 1918 833
rect 1854 688 1860 740
rect 1912 688 1918 740
rect 1946 781 2010 787
rect 1946 747 1961 781
rect 1995 747 2010 781
rect 1762 620 1768 672
rect 1820 620 1826 672
rect 1946 672 2010 747
rect 1946 620 1952 672
rect 2004 620 2010 672
rect 2038 663 2102 892
rect 2314 892 2320 944
rect 2372 892 2378 944
rect 2130 824 2136 876
rect 2188 824 2194 876
rect 2314 867 2378 892
rect 2314 833 2329 867
rect 2363 833 2378 867
rect 2314 827 2378 833
rect 2130 781 2194 824
rect 2406 808 2470 969
rect 2130 747 2145 781
rect 2179 747 2194 781
rect 2130 741 2194 747
rect 2314 781 2378 787
rect 2314 747 2329 781
rect 2363 747 2378 781
rect 2406 756 2412 808
rect 2464 756 2470 808
rect 2314 672 2378 747
rect 2038 629 2053 663
rect 2087 629 2102 663
rect 2038 623 2102 629
rect 2222 620 2228 672
rect 2280 620 2286 672
rect 2314 620 2320 672
rect 2372 620 2378 672
rect 0 561 2576 592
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
rect 2547 527 2576 561
rect 0 496 2576 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 264 170 425
rect 106 212 112 264
rect 164 212 170 264
rect 382 416 388 468
rect 440 416 446 468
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
rect 382 119 446 416
rect 566 416 572 468
rect 624 416 630 468
rect 474 341 538 347
rect 474 307 489 341
rect 523 307 538 341
rect 474 196 538 307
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
rect 566 221 581 255
rect 615 221 630 255
rect 566 215 630 221
rect 658 255 722 261
rect 658 221 673 255
rect 707 221 722 255
rect 474 144 480 196
rect 532 144 538 196
rect 382 85 397 119
rect 431 85 446 119
rect 382 79 446 85
rect 658 128 722 221
rect 658 76 664 128
rect 716 76 722 128
rect 750 196 814 425
rect 934 416 940 468
rect 992 416 998 468
rect 842 341 906 347
rect 842 307 857 341
rect 891 307 906 341
rect 842 264 906 307
rect 842 212 848 264
rect 900 212 906 264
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
rect 1302 264 1366 425
rect 1578 416 1584 468
rect 1636 416 1642 468
rect 934 221 949 255
rect 983 221 998 255
rect 934 215 998 221
rect 1026 255 1090 261
rect 1026 221 1041 255
rect 1075 221 1090 255
rect 750 144 756 196
rect 808 144 814 196
rect 1026 196 1090 221
rect 1210 212 1216 264
rect 1268 212 1274 264
rect 1302 212 1308 264
rect 1360 212 1366 264
rect 1026 144 1032 196
rect 1084 144 1090 196
rect 750 119 814 144
rect 750 85 765 119
rect 799 85 814 119
rect 750 79 814 85
rect 1302 119 1366 212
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
rect 1486 255 1550 261
rect 1486 221 1501 255
rect 1535 221 1550 255
rect 1486 196 1550 221
rect 1578 212 1584 264
rect 1636 212 1642 264
rect 1486 144 1492 196
rect 1544 144 1550 196
rect 1670 196 1734 425
rect 1670 144 1676 196
rect 1728 144 1734 196
rect 1394 76 1400 128
rect 1452 76 1458 128
rect 1670 119 1734 144
rect 1670 85 1685 119
rect 1719 85 1734 119
rect 1670 79 1734 85
rect 1854 459 1918 465
rect 1854 425 1869 459
rect 1903 425 1918 459
rect 1854 119 1918 425
rect 2038 459 2102 465
rect 2038 425 2053 459
rect 2087 425 2102 459
rect 1946 341 2010 347
rect 1946 307 1961 341
rect 1995 307 2010 341
rect 1946 264 2010 307
rect 1946 212 1952 264
rect 2004 212 2010 264
rect 1854 85 1869 119
rect 1903 85 1918 119
rect 1854 79 1918 85
rect 2038 128 2102 425
rect 2038 76 2044 128
rect 2096 76 2102 128
rect 0 17 2576 48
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
rect 2547 -17 2576 17
rect 0 -48 2576 -17
<< via1 >>
rect 204 892 256 944
rect 296 824 348 876
rect 204 620 256 672
rect 480 1003 532 1012
rect 480 969 489 1003
rect 489 969 523 1003
rect 523 969 532 1003
rect 480 960 532 969
rect 664 960 716 1012
rect 756 892 808 944
rect 1032 960 1084 1012
rect 572 781 624 808
rect 572 756 581 781
rect 581 756 615 781
rect 615 756 624 781
rect 756 688 808 740
rect 848 756 900 808
rect 940 824 992 876
rect 1124 960 1176 1012
rect 1492 1003 1544 1012
rect 1492 969 1501 1003
rect 1501 969 1535 1003
rect 1535 969 1544 1003
rect 1492 960 1544 969
rect 1584 892 1636 944
rect 1216 824 1268 876
rect 1400 781 1452 808
rect 1400 756 1409 781
rect 1409 756 1443 781
rect 1443 756 1452 781
rect 1676 756 1728 808
rect 1124 688 1176 740
rect 1860 1003 1912 1012
rect 1860 969 1869 1003
rect 1869 969 1903 1003
rect 1903 969 1912 1003
rect 1860 960 1912 969
rect 2044 892 2096 944
rect 1860 688 1912 740
rect 1768 620 1820 672
rect 1952 620 2004 672
rect 2320 892 2372 944
rect 2136 867 2188 876
rect 2136 833 2145 867
rect 2145 833 2179 867
rect 2179 833 2188 867
rect 2136 824 2188 833
rect 2412 756 2464 808
rect 2228 663 2280 672
rect 2228 629 2237 663
rect 2237 629 2271 663
rect 2271 629 2280 663
rect 2228 620 2280 629
rect 2320 620 2372 672
rect 112 212 164 264
rect 388 459 440 468
rect 388 425 397 459
rect 397 425 431 459
rect 431 425 440 459
rect 388 416 440 425
rect 204 76 256 128
rect 572 416 624 468
rect 664 348 716 400
rect 480 144 532 196
rect 664 76 716 128
rect 940 416 992 468
rect 848 212 900 264
rect 1124 416 1176 468
rect 1032 348 1084 400
rect 1584 416 1636 468
rect 756 144 808 196
rect 1216 255 1268 264
rect 1216 221 1225 255
rect 1225 221 1259 255
rect 1259 221 1268 255
rect 1216 212 1268 221
rect 1308 212 1360 264
rect 1032 144 1084 196
rect 1584 255 1636 264
rect 1584 221 1593 255
rect 1593 221 1627 255
rect 1627 221 1636 255
rect 1584 212 1636 221
rect 1492 144 1544 196
rect 1676 144 1728 196
rect 1400 76 1452 128
rect 1952 212 2004 264
rect 2044 119 2096 128
rect 2044 85 2053 119
rect 2053 85 2087 119
rect 2087 85 2096 119
rect 2044 76 2096 85
<< metal2 >>
rect 474 960 480 1012
rect 532 1000 538 1012
rect 658 1000 664 1012
rect 532 972 664 1000
rect 532 960 538 972
rect 658 960 664 972
rect 716 1000 722 1012
rect 1026 1000 1032 1012
rect 716 972 1032 1000
rect 716 960 722 972
rect 1026 960 1032 972
rect 1084 1000 1090 1012
rect 1118 1000 1124 1012
rect 1084 972 1124 1000
rect 1084 960 1090 972
rect 1118 960 1124 972
rect 1176 960 1182 1012
rect 1486 960 1492 1012
rect 1544 1000 1550 1012
rect 1854 1000 1860 1012
rect 1544 972 1860 1000
rect 1544 960 1550 972
rect 1854 960 1860 972
rect 1912 960 1918 1012
rect 198 932 204 944
rect 32 904 204 932
rect 32 252 60 904
rect 198 892 204 904
rect 256 932 262 944
rect 750 932 756 944
rect 256 904 756 932
rect 256 892 262 904
rect 750 892 756 904
rect 808 892 814 944
rect 1578 892 1584 944
rect 1636 932 1642 944
rect 2038 932 2044 944
rect 1636 904 2044 932
rect 1636 892 1642 904
rect 2038 892 2044 904
rect 2096 932 2102 944
rect 2314 932 2320 944
rect 2096 904 2320 932
rect 2096 892 2102 904
rect 2314 892 2320 904
rect 2372 892 2378 944
rect 290 824 296 876
rect 348 864 354 876
rect 934 864 940 876
rect 348 836 940 864
rect 348 824 354 836
rect 934 824 940 836
rect 992 864 998 876
rect 1210 864 1216 876
rect 992 836 1216 864
rect 992 824 998 836
rect 1210 824 1216 836
rect 1268 864 1274 876
rect 2130 864 2136 876
rect 1268 836 2136 864
rect 1268 824 1274 836
rect 2130 824 2136 836
rect 2188 824 2194 876
rect 566 756 572 808
rect 624 796 630 808
rect 842 796 848 808
rect 624 768 848 796
rect 624 756 630 768
rect 842 756 848 768
rect 900 796 906 808
rect 1394 796 1400 808
rect 900 768 1400 796
rect 900 756 906 768
rect 1394 756 1400 768
rect 1452 756 1458 808
rect 1670 756 1676 808
rect 1728 796 1734 808
rect 2406 796 2412 808
rect 1728 768 2412 796
rect 1728 756 1734 768
rect 2406 756 2412 768
rect 2464 756 2470 808
rect 750 728 756 740
rect 124 700 756 728
rect 124 388 152 700
rect 750 688 756 700
rect 808 728 814 740
rect 1118 728 1124 740
rect 808 700 1124 728
rect 808 688 814 700
rect 1118 688 1124 700
rect 1176 688 1182 740
rect 1854 688 1860 740
rect 1912 728 1918 740
rect 1912 700 2452 728
rect 1912 688 1918 700
rect 198 620 204 672
rect 256 660 262 672
rect 1762 660 1768 672
rect 256 632 1768 660
rect 256 620 262 632
rect 1762 620 1768 632
rect 1820 660 1826 672
rect 1946 660 1952 672
rect 1820 632 1952 660
rect 1820 620 1826 632
rect 1946 620 1952 632
rect 2004 660 2010 672
rect 2222 660 2228 672
rect 2004 632 2228 660
rect 2004 620 2010 632
rect 2222 620 2228 632
rect 2280 620 2286 672
rect 2314 620 2320 672
rect 2372 620 2378 672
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
rect 1578 456 1584 468
rect 1176 428 1584 456
rect 1176 416 1182 428
rect 1578 416 1584 428
rect 1636 416 1642 468
rect 658 388 664 400
rect 124 360 664 388
rect 658 348 664 360
rect 716 388 722 400
rect 1026 388 1032 400
rect 716 360 1032 388
rect 716 348 722 360
rect 1026 348 1032 360
rect 1084 348 1090 400
rect 106 252 112 264
rect 32 224 112 252
rect 106 212 112 224
rect 164 252 170 264
rect 842 252 848 264
rect 164 224 848 252
rect 164 212 170 224
rect 842 212 848 224
rect 900 252 906 264
rect 1210 252 1216 264
rect 900 224 1216 252
rect 900 212 906 224
rect 1210 212 1216 224
rect 1268 212 1274 264
rect 1302 212 1308 264
rect 1360 252 1366 264
rect 1578 252 1584 264
rect 1360 224 1584 252
rect 1360 212 1366 224
rect 1578 212 1584 224
rect 1636 252 1642 264
rect 1946 252 1952 264
rect 1636 224 1952 252
rect 1636 212 1642 224
rect 1946 212 1952 224
rect 2004 252 2010 264
rect 2332 252 2360 620
rect 2004 224 2360 252
rect 2004 212 2010 224
rect 474 144 480 196
rect 532 184 538 196
rect 750 184 756 196
rect 532 156 756 184
rect 532 144 538 156
rect 750 144 756 156
rect 808 144 814 196
rect 1026 144 1032 196
rect 1084 184 1090 196
rect 1486 184 1492 196
rect 1084 156 1492 184
rect 1084 144 1090 156
rect 1486 144 1492 156
rect 1544 184 1550 196
rect 1670 184 1676 196
rect 1544 156 1676 184
rect 1544 144 1550 156
rect 1670 144 1676 156
rect 1728 184 1734 196
rect 2424 184 2452 700
rect 1728 156 2452 184
rect 1728 144 1734 156
rect 198 76 204 128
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
rect 2038 116 2044 128
rect 1452 88 2044 116
rect 1452 76 1458 88
rect 2038 76 2044 88
rect 2096 76 2102 128
<< labels >>
rlabel viali 506 986 506 986 0 SH
rlabel locali 1961 221 2547 255 0 CLK
port 1 nsew clock input
rlabel locali 627 307 707 341 0 D
port 2 nsew signal input
rlabel locali 1869 51 1903 67 0 Q
port 3 nsew signal output
rlabel locali 121 969 155 987 0 ERR
port 4 nsew signal output
rlabel metal1 0 496 2576 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 6 nsew power bidirectional abutment
rlabel metal1 0 -48 2576 48 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 0 1040 2576 1136 0 VGND
port 7 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 8 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2576 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_HVTP 441 544 1399 838
string MASKHINTS_LVTN 1453 885 2576 1126
string MASKHINTS_NSDM 0 885 2576 1126 0 -38 2576 203
string MASKHINTS_PSDM 0 271 2576 817
<< end >>
