magic
tech sky130A
magscale 1 2
timestamp 1797422323
<< checkpaint >>
rect -1260 2087 4112 2396
rect -1298 -999 4150 2087
rect -1260 -1308 4112 -999
<< nwell >>
rect -38 261 2890 827
<< pwell >>
rect 0 827 2852 1088
rect 0 0 2852 261
<< scnmos >>
rect 169 957 199 1041
rect 353 957 383 1041
rect 629 957 659 1041
rect 721 957 751 1041
rect 905 957 935 1041
rect 997 957 1027 1041
rect 1089 957 1119 1041
rect 1181 957 1211 1041
rect 2653 957 2683 1041
rect 169 47 199 173
rect 261 47 291 173
rect 537 47 567 173
rect 813 47 843 157
rect 905 47 935 157
rect 1089 47 1119 157
rect 1181 47 1211 157
rect 1273 47 1303 157
rect 1365 47 1395 157
rect 1641 47 1671 157
rect 1733 47 1763 157
rect 2101 47 2131 157
rect 2193 47 2223 157
rect 2285 47 2315 157
rect 2377 47 2407 157
rect 2561 47 2591 157
<< scpmos >>
rect 169 591 199 675
rect 353 591 383 675
rect 2009 591 2039 675
rect 2101 591 2131 675
rect 2193 591 2223 675
rect 2285 591 2315 675
rect 2653 591 2683 675
rect 169 389 199 497
rect 261 389 291 497
rect 537 389 567 497
rect 813 389 843 497
rect 905 389 935 497
rect 997 389 1027 497
rect 1181 389 1211 497
rect 1273 389 1303 497
rect 1457 389 1487 497
rect 1641 389 1671 497
rect 1733 389 1763 497
rect 2009 389 2039 497
rect 2193 389 2223 497
rect 2285 389 2315 497
rect 2469 389 2499 497
rect 2561 389 2591 497
<< scpmoshvt >>
rect 629 591 659 675
rect 721 591 751 675
rect 813 591 843 675
rect 997 591 1027 675
rect 1089 591 1119 675
rect 1273 591 1303 675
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
rect 199 1021 353 1041
rect 199 987 213 1021
rect 247 987 305 1021
rect 339 987 353 1021
rect 199 957 353 987
rect 383 1021 443 1041
rect 383 987 397 1021
rect 431 987 443 1021
rect 383 957 443 987
rect 569 1021 629 1041
rect 569 987 581 1021
rect 615 987 629 1021
rect 569 957 629 987
rect 659 1021 721 1041
rect 659 987 673 1021
rect 707 987 721 1021
rect 659 957 721 987
rect 751 1021 905 1041
rect 751 987 765 1021
rect 799 987 857 1021
rect 891 987 905 1021
rect 751 957 905 987
rect 935 1021 997 1041
rect 935 987 949 1021
rect 983 987 997 1021
rect 935 957 997 987
rect 1027 1021 1089 1041
rect 1027 987 1041 1021
rect 1075 987 1089 1021
rect 1027 957 1089 987
rect 1119 1021 1181 1041
rect 1119 987 1133 1021
rect 1167 987 1181 1021
rect 1119 957 1181 987
rect 1211 1021 1271 1041
rect 1211 987 1225 1021
rect 1259 987 1271 1021
rect 1211 957 1271 987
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
rect 2593 1021 2653 1041
rect 2593 987 2605 1021
rect 2639 987 2653 1021
rect 2593 957 2653 987
rect 2683 1021 2743 1041
rect 2683 987 2697 1021
rect 2731 987 2743 1021
rect 2683 957 2743 987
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
rect 567 101 627 173
rect 567 67 581 101
rect 615 67 627 101
rect 567 47 627 67
rect 753 101 813 157
rect 753 67 765 101
rect 799 67 813 101
rect 753 47 813 67
rect 843 101 905 157
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 1089 157
rect 935 67 949 101
rect 983 67 1041 101
rect 1075 67 1089 101
rect 935 47 1089 67
rect 1119 101 1181 157
rect 1119 67 1133 101
rect 1167 67 1181 101
rect 1119 47 1181 67
rect 1211 101 1273 157
rect 1211 67 1225 101
rect 1259 67 1273 101
rect 1211 47 1273 67
rect 1303 101 1365 157
rect 1303 67 1317 101
rect 1351 67 1365 101
rect 1303 47 1365 67
rect 1395 101 1641 157
rect 1395 67 1409 101
rect 1443 67 1501 101
rect 1535 67 1593 101
rect 1627 67 1641 101
rect 1395 47 1641 67
rect 1671 101 1733 157
rect 1671 67 1685 101
rect 1719 67 1733 101
rect 1671 47 1733 67
rect 1763 101 2101 157
rect 1763 67 1777 101
rect 1811 67 1869 101
rect 1903 67 1961 101
rect 1995 67 2053 101
rect 2087 67 2101 101
rect 1763 47 2101 67
rect 2131 101 2193 157
rect 2131 67 2145 101
rect 2179 67 2193 101
rect 2131 47 2193 67
rect 2223 101 2285 157
rect 2223 67 2237 101
rect 2271 67 2285 101
rect 2223 47 2285 67
rect 2315 101 2377 157
rect 2315 67 2329 101
rect 2363 67 2377 101
rect 2315 47 2377 67
rect 2407 101 2561 157
rect 2407 67 2421 101
rect 2455 67 2513 101
rect 2547 67 2561 101
rect 2407 47 2561 67
rect 2591 101 2651 157
rect 2591 67 2605 101
rect 2639 67 2651 101
rect 2591 47 2651 67
<< pdiff >>
rect 109 645 169 675
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 353 675
rect 199 611 213 645
rect 247 611 305 645
rect 339 611 353 645
rect 199 591 353 611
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
rect 751 645 813 675
rect 751 611 765 645
rect 799 611 813 645
rect 751 591 813 611
rect 843 645 997 675
rect 843 611 857 645
rect 891 611 949 645
rect 983 611 997 645
rect 843 591 997 611
rect 1027 645 1089 675
rect 1027 611 1041 645
rect 1075 611 1089 645
rect 1027 591 1089 611
rect 1119 645 1273 675
rect 1119 611 1133 645
rect 1167 611 1225 645
rect 1259 611 1273 645
rect 1119 591 1273 611
rect 1303 645 1363 675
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
rect 2593 645 2653 675
rect 2593 611 2605 645
rect 2639 611 2653 645
rect 2593 591 2653 611
rect 2683 645 2743 675
rect 2683 611 2697 645
rect 2731 611 2743 645
rect 2683 591 2743 611
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 389 169 443
rect 199 477 261 497
rect 199 443 213 477
rect 247 443 261 477
rect 199 389 261 443
rect 291 477 351 497
rect 291 443 305 477
rect 339 443 351 477
rect 291 389 351 443
rect 477 477 537 497
rect 477 443 489 477
rect 523 443 537 477
rect 477 389 537 443
rect 567 477 627 497
rect 567 443 581 477
rect 615 443 627 477
rect 567 389 627 443
rect 753 477 813 497
rect 753 443 765 477
rect 799 443 813 477
rect 753 389 813 443
rect 843 477 905 497
rect 843 443 857 477
rect 891 443 905 477
rect 843 389 905 443
rect 935 477 997 497
rect 935 443 949 477
rect 983 443 997 477
rect 935 389 997 443
rect 1027 477 1181 497
rect 1027 443 1041 477
rect 1075 443 1133 477
rect 1167 443 1181 477
rect 1027 389 1181 443
rect 1211 477 1273 497
rect 1211 443 1225 477
rect 1259 443 1273 477
rect 1211 389 1273 443
rect 1303 477 1457 497
rect 1303 443 1317 477
rect 1351 443 1409 477
rect 1443 443 1457 477
rect 1303 389 1457 443
rect 1487 477 1641 497
rect 1487 443 1501 477
rect 1535 443 1593 477
rect 1627 443 1641 477
rect 1487 389 1641 443
rect 1671 477 1733 497
rect 1671 443 1685 477
rect 1719 443 1733 477
rect 1671 389 1733 443
rect 1763 477 1823 497
rect 1763 443 1777 477
rect 1811 443 1823 477
rect 1763 389 1823 443
rect 1949 477 2009 497
rect 1949 443 1961 477
rect 1995 443 2009 477
rect 1949 389 2009 443
rect 2039 477 2193 497
rect 2039 443 2053 477
rect 2087 443 2145 477
rect 2179 443 2193 477
rect 2039 389 2193 443
rect 2223 477 2285 497
rect 2223 443 2237 477
rect 2271 443 2285 477
rect 2223 389 2285 443
rect 2315 477 2469 497
rect 2315 443 2329 477
rect 2363 443 2421 477
rect 2455 443 2469 477
rect 2315 389 2469 443
rect 2499 477 2561 497
rect 2499 443 2513 477
rect 2547 443 2561 477
rect 2499 389 2561 443
rect 2591 477 2651 497
rect 2591 443 2605 477
rect 2639 443 2651 477
rect 2591 389 2651 443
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
rect 1225 987 1259 1021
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
rect 2605 987 2639 1021
rect 2697 987 2731 1021
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 489 67 523 101
rect 581 67 615 101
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
rect 1777 67 1811 101
rect 1869 67 1903 101
rect 1961 67 1995 101
rect 2053 67 2087 101
rect 2145 67 2179 101
rect 2237 67 2271 101
rect 2329 67 2363 101
rect 2421 67 2455 101
rect 2513 67 2547 101
rect 2605 67 2639 101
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
rect 1317 611 1351 645
rect 1961 611 1995 645
rect 2053 611 2087 645
rect 2145 611 2179 645
rect 2237 611 2271 645
rect 2329 611 2363 645
rect 2605 611 2639 645
rect 2697 611 2731 645
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 489 443 523 477
rect 581 443 615 477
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
rect 1777 443 1811 477
rect 1961 443 1995 477
rect 2053 443 2087 477
rect 2145 443 2179 477
rect 2237 443 2271 477
rect 2329 443 2363 477
rect 2421 443 2455 477
rect 2513 443 2547 477
rect 2605 443 2639 477
<< poly >>
rect 169 1041 199 1067
rect 353 1041 383 1067
rect 629 1041 659 1067
rect 721 1041 751 1067
rect 905 1041 935 1067
rect 997 1041 1027 1067
rect 1089 1041 1119 1067
rect 1181 1041 1211 1067
rect 1549 1041 1579 1067
rect 1641 1041 1671 1067
rect 1733 1041 1763 1067
rect 1825 1041 1855 1067
rect 1917 1041 1947 1067
rect 2101 1041 2131 1067
rect 2193 1041 2223 1067
rect 2377 1041 2407 1067
rect 2653 1041 2683 1067
rect 169 797 199 957
rect 353 883 383 957
rect 629 883 659 957
rect 341 867 395 883
rect 341 833 351 867
rect 385 833 395 867
rect 341 817 395 833
rect 617 867 671 883
rect 617 833 627 867
rect 661 833 671 867
rect 617 817 671 833
rect 157 781 211 797
rect 157 747 167 781
rect 201 747 211 781
rect 157 731 211 747
rect 169 675 199 731
rect 353 675 383 817
rect 629 675 659 817
rect 721 797 751 957
rect 801 867 855 883
rect 801 833 811 867
rect 845 833 855 867
rect 801 817 855 833
rect 709 781 763 797
rect 709 747 719 781
rect 753 747 763 781
rect 709 731 763 747
rect 721 675 751 731
rect 813 675 843 817
rect 905 797 935 957
rect 997 883 1027 957
rect 985 867 1039 883
rect 985 833 995 867
rect 1029 833 1039 867
rect 985 817 1039 833
rect 893 781 947 797
rect 893 747 903 781
rect 937 747 947 781
rect 893 731 947 747
rect 997 675 1027 817
rect 1089 797 1119 957
rect 1181 883 1211 957
rect 1549 883 1579 941
rect 1169 867 1223 883
rect 1169 833 1179 867
rect 1213 833 1223 867
rect 1169 817 1223 833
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
rect 1077 781 1131 797
rect 1077 747 1087 781
rect 1121 747 1131 781
rect 1077 731 1131 747
rect 1261 781 1315 797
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
rect 1089 675 1119 731
rect 1273 675 1303 731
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
rect 2653 883 2683 957
rect 2641 867 2695 883
rect 2641 833 2651 867
rect 2685 833 2695 867
rect 2641 817 2695 833
rect 2365 781 2419 797
rect 2365 747 2375 781
rect 2409 747 2419 781
rect 2365 731 2419 747
rect 2653 675 2683 817
rect 169 565 199 591
rect 353 565 383 591
rect 629 565 659 591
rect 721 565 751 591
rect 813 565 843 591
rect 997 565 1027 591
rect 1089 565 1119 591
rect 1273 565 1303 591
rect 2009 565 2039 591
rect 2101 565 2131 591
rect 2193 565 2223 591
rect 2285 565 2315 591
rect 2653 565 2683 591
rect 169 497 199 523
rect 261 497 291 523
rect 537 497 567 523
rect 813 497 843 523
rect 905 497 935 523
rect 997 497 1027 523
rect 1181 497 1211 523
rect 1273 497 1303 523
rect 1457 497 1487 523
rect 1641 497 1671 523
rect 1733 497 1763 523
rect 2009 497 2039 523
rect 2193 497 2223 523
rect 2285 497 2315 523
rect 2469 497 2499 523
rect 2561 497 2591 523
rect 169 271 199 389
rect 261 357 291 389
rect 537 357 567 389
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
rect 169 173 199 205
rect 261 173 291 291
rect 537 173 567 291
rect 813 271 843 389
rect 905 357 935 389
rect 893 341 947 357
rect 893 307 903 341
rect 937 307 947 341
rect 893 291 947 307
rect 801 255 855 271
rect 801 221 811 255
rect 845 221 855 255
rect 801 205 855 221
rect 813 157 843 205
rect 905 157 935 291
rect 997 271 1027 389
rect 1077 341 1131 357
rect 1077 307 1087 341
rect 1121 307 1131 341
rect 1077 291 1131 307
rect 985 255 1039 271
rect 985 221 995 255
rect 1029 221 1039 255
rect 985 205 1039 221
rect 1089 157 1119 291
rect 1181 271 1211 389
rect 1273 357 1303 389
rect 1457 357 1487 389
rect 1261 341 1315 357
rect 1261 307 1271 341
rect 1305 307 1315 341
rect 1261 291 1315 307
rect 1445 341 1499 357
rect 1445 307 1455 341
rect 1489 307 1499 341
rect 1445 291 1499 307
rect 1169 255 1223 271
rect 1169 221 1179 255
rect 1213 221 1223 255
rect 1169 205 1223 221
rect 1181 157 1211 205
rect 1273 157 1303 291
rect 1641 271 1671 389
rect 1733 357 1763 389
rect 1721 341 1775 357
rect 1721 307 1731 341
rect 1765 307 1775 341
rect 1721 291 1775 307
rect 1353 255 1407 271
rect 1353 221 1363 255
rect 1397 221 1407 255
rect 1353 205 1407 221
rect 1629 255 1683 271
rect 1629 221 1639 255
rect 1673 221 1683 255
rect 1629 205 1683 221
rect 1365 157 1395 205
rect 1641 157 1671 205
rect 1733 157 1763 291
rect 2009 271 2039 389
rect 2089 341 2143 357
rect 2089 307 2099 341
rect 2133 307 2143 341
rect 2089 291 2143 307
rect 1997 255 2051 271
rect 1997 221 2007 255
rect 2041 221 2051 255
rect 1997 205 2051 221
rect 2101 157 2131 291
rect 2193 271 2223 389
rect 2285 357 2315 389
rect 2469 357 2499 389
rect 2273 341 2327 357
rect 2273 307 2283 341
rect 2317 307 2327 341
rect 2273 291 2327 307
rect 2457 341 2511 357
rect 2457 307 2467 341
rect 2501 307 2511 341
rect 2457 291 2511 307
rect 2181 255 2235 271
rect 2181 221 2191 255
rect 2225 221 2235 255
rect 2181 205 2235 221
rect 2193 157 2223 205
rect 2285 157 2315 291
rect 2561 271 2591 389
rect 2365 255 2419 271
rect 2365 221 2375 255
rect 2409 221 2419 255
rect 2365 205 2419 221
rect 2549 255 2603 271
rect 2549 221 2559 255
rect 2593 221 2603 255
rect 2549 205 2603 221
rect 2377 157 2407 205
rect 2561 157 2591 205
rect 169 21 199 47
rect 261 21 291 47
rect 537 21 567 47
rect 813 21 843 47
rect 905 21 935 47
rect 1089 21 1119 47
rect 1181 21 1211 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1641 21 1671 47
rect 1733 21 1763 47
rect 2101 21 2131 47
rect 2193 21 2223 47
rect 2285 21 2315 47
rect 2377 21 2407 47
rect 2561 21 2591 47
<< polycont >>
rect 351 833 385 867
rect 627 833 661 867
rect 167 747 201 781
rect 811 833 845 867
rect 719 747 753 781
rect 995 833 1029 867
rect 903 747 937 781
rect 1179 833 1213 867
rect 1547 833 1581 867
rect 1731 833 1765 867
rect 1915 833 1949 867
rect 2099 833 2133 867
rect 1087 747 1121 781
rect 1271 747 1305 781
rect 1639 747 1673 781
rect 1823 747 1857 781
rect 2007 747 2041 781
rect 2283 833 2317 867
rect 2191 747 2225 781
rect 2651 833 2685 867
rect 2375 747 2409 781
rect 259 307 293 341
rect 535 307 569 341
rect 167 221 201 255
rect 903 307 937 341
rect 811 221 845 255
rect 1087 307 1121 341
rect 995 221 1029 255
rect 1271 307 1305 341
rect 1455 307 1489 341
rect 1179 221 1213 255
rect 1731 307 1765 341
rect 1363 221 1397 255
rect 1639 221 1673 255
rect 2099 307 2133 341
rect 2007 221 2041 255
rect 2283 307 2317 341
rect 2467 307 2501 341
rect 2191 221 2225 255
rect 2375 221 2409 255
rect 2559 221 2593 255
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
rect 2547 1071 2605 1105
rect 2639 1071 2697 1105
rect 2731 1071 2789 1105
rect 2823 1071 2852 1105
rect 121 1021 155 1037
rect 213 1021 247 1037
rect 213 971 247 987
rect 305 1021 339 1071
rect 305 971 339 987
rect 397 1021 431 1037
rect 581 1021 615 1071
rect 581 971 615 987
rect 673 1021 707 1037
rect 765 1021 799 1071
rect 765 971 799 987
rect 857 1021 891 1037
rect 857 971 891 987
rect 949 1021 983 1037
rect 949 971 983 987
rect 1041 1021 1075 1037
rect 1133 1021 1167 1037
rect 1133 971 1167 987
rect 1225 1021 1259 1071
rect 1225 971 1259 987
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
rect 2605 1021 2639 1037
rect 2697 1021 2731 1071
rect 2697 971 2731 987
rect 339 833 351 867
rect 385 833 401 867
rect 523 833 627 867
rect 661 833 677 867
rect 795 833 811 867
rect 845 833 857 867
rect 983 833 995 867
rect 1029 833 1045 867
rect 1163 833 1179 867
rect 1213 833 1225 867
rect 1351 833 1547 867
rect 1581 833 1731 867
rect 1765 833 1781 867
rect 1903 833 1915 867
rect 1949 833 1965 867
rect 2083 833 2099 867
rect 2133 833 2145 867
rect 2267 833 2283 867
rect 2317 833 2329 867
rect 2635 833 2651 867
rect 2685 833 2697 867
rect 151 747 167 781
rect 201 747 213 781
rect 703 747 719 781
rect 753 747 765 781
rect 887 747 903 781
rect 937 747 949 781
rect 1071 747 1087 781
rect 1121 747 1133 781
rect 1255 747 1271 781
rect 1305 747 1317 781
rect 1443 747 1639 781
rect 1673 747 1823 781
rect 1857 747 1873 781
rect 1995 747 2007 781
rect 2041 747 2057 781
rect 2179 747 2191 781
rect 2225 747 2241 781
rect 2359 747 2375 781
rect 2409 747 2421 781
rect 121 595 155 611
rect 213 645 247 661
rect 213 595 247 611
rect 305 645 339 661
rect 305 561 339 611
rect 397 595 431 611
rect 581 595 615 611
rect 673 645 707 661
rect 673 595 707 611
rect 765 645 799 661
rect 765 561 799 611
rect 857 645 891 661
rect 857 595 891 611
rect 949 645 983 661
rect 949 595 983 611
rect 1041 595 1075 611
rect 1133 645 1167 661
rect 1133 595 1167 611
rect 1225 645 1259 661
rect 1225 595 1259 611
rect 1317 645 1351 661
rect 1317 561 1351 611
rect 1961 645 1995 661
rect 1961 561 1995 611
rect 2053 595 2087 611
rect 2145 645 2179 661
rect 2145 561 2179 611
rect 2237 595 2271 611
rect 2329 645 2363 661
rect 2329 561 2363 611
rect 2605 595 2639 611
rect 2697 645 2731 661
rect 2697 561 2731 611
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
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 305 477 339 493
rect 489 477 523 493
rect 581 477 615 527
rect 581 427 615 443
rect 765 477 799 493
rect 857 477 891 493
rect 857 427 891 443
rect 949 477 983 527
rect 949 427 983 443
rect 1041 477 1075 493
rect 1041 427 1075 443
rect 1133 477 1167 493
rect 1133 427 1167 443
rect 1225 477 1259 493
rect 1317 477 1351 493
rect 1317 427 1351 443
rect 1409 477 1443 493
rect 1409 427 1443 443
rect 1501 477 1535 527
rect 1501 427 1535 443
rect 1593 477 1627 493
rect 1593 427 1627 443
rect 1685 477 1719 493
rect 1685 427 1719 443
rect 1777 477 1811 493
rect 1961 477 1995 527
rect 1961 427 1995 443
rect 2053 477 2087 493
rect 2053 427 2087 443
rect 2145 477 2179 493
rect 2145 427 2179 443
rect 2237 477 2271 493
rect 2329 477 2363 493
rect 2329 427 2363 443
rect 2421 477 2455 493
rect 2421 427 2455 443
rect 2513 477 2547 527
rect 2513 427 2547 443
rect 2605 477 2639 493
rect 243 307 259 341
rect 293 307 339 341
rect 519 307 535 341
rect 569 307 615 341
rect 887 307 903 341
rect 937 307 949 341
rect 1075 307 1087 341
rect 1121 307 1137 341
rect 1255 307 1271 341
rect 1305 307 1317 341
rect 1439 307 1455 341
rect 1489 307 1501 341
rect 1719 307 1731 341
rect 1765 307 1781 341
rect 2087 307 2099 341
rect 2133 307 2149 341
rect 2267 307 2283 341
rect 2317 307 2329 341
rect 2451 307 2467 341
rect 2501 307 2513 341
rect 305 289 339 307
rect 581 289 615 307
rect 1041 289 1075 307
rect 151 221 167 255
rect 201 221 213 255
rect 707 221 811 255
rect 845 221 861 255
rect 979 221 995 255
rect 1029 221 1041 255
rect 1167 221 1179 255
rect 1213 221 1229 255
rect 1347 221 1363 255
rect 1397 221 1409 255
rect 1627 221 1639 255
rect 1673 221 1689 255
rect 1995 221 2007 255
rect 2041 221 2057 255
rect 2179 221 2191 255
rect 2225 221 2241 255
rect 2359 221 2375 255
rect 2409 221 2421 255
rect 2543 221 2559 255
rect 2593 221 2697 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 305 51 339 67
rect 489 51 523 67
rect 581 101 615 117
rect 581 17 615 67
rect 765 101 799 117
rect 765 17 799 67
rect 857 51 891 67
rect 949 101 983 117
rect 949 17 983 67
rect 1041 101 1075 117
rect 1041 51 1075 67
rect 1133 101 1167 117
rect 1133 51 1167 67
rect 1225 51 1259 67
rect 1317 101 1351 117
rect 1317 51 1351 67
rect 1409 101 1443 117
rect 1409 17 1443 67
rect 1501 101 1535 117
rect 1501 51 1535 67
rect 1593 101 1627 117
rect 1593 51 1627 67
rect 1685 51 1719 67
rect 1777 101 1811 117
rect 1777 17 1811 67
rect 1869 101 1903 117
rect 1869 51 1903 67
rect 1961 101 1995 117
rect 1961 51 1995 67
rect 2053 101 2087 117
rect 2053 51 2087 67
rect 2145 101 2179 117
rect 2145 51 2179 67
rect 2237 51 2271 67
rect 2329 101 2363 117
rect 2329 51 2363 67
rect 2421 101 2455 117
rect 2421 17 2455 67
rect 2513 101 2547 117
rect 2513 51 2547 67
rect 2605 51 2639 67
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
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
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
rect 2605 1071 2639 1105
rect 2697 1071 2731 1105
rect 2789 1071 2823 1105
rect 121 987 155 1003
rect 121 969 155 987
rect 397 987 431 1003
rect 397 969 431 987
rect 673 987 707 1003
rect 673 969 707 987
rect 1041 987 1075 1003
rect 1041 969 1075 987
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
rect 2605 987 2639 1003
rect 2605 969 2639 987
rect 305 833 339 867
rect 489 833 523 867
rect 857 833 891 867
rect 949 833 983 867
rect 1225 833 1259 867
rect 1317 833 1351 867
rect 1869 833 1903 867
rect 2145 833 2179 867
rect 2329 833 2363 867
rect 2697 833 2731 867
rect 213 747 247 781
rect 765 747 799 781
rect 949 747 983 781
rect 1133 747 1167 781
rect 1317 747 1351 781
rect 1409 747 1443 781
rect 1961 747 1995 781
rect 2145 747 2179 781
rect 2421 747 2455 781
rect 121 645 155 663
rect 121 629 155 645
rect 397 645 431 663
rect 397 629 431 645
rect 581 645 615 663
rect 581 629 615 645
rect 1041 645 1075 663
rect 1041 629 1075 645
rect 2053 645 2087 663
rect 2053 629 2087 645
rect 2237 645 2271 663
rect 2237 629 2271 645
rect 2605 645 2639 663
rect 2605 629 2639 645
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
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 121 443 155 459
rect 121 425 155 443
rect 305 443 339 459
rect 305 425 339 443
rect 489 443 523 459
rect 489 425 523 443
rect 765 443 799 459
rect 765 425 799 443
rect 1225 443 1259 459
rect 1225 425 1259 443
rect 1777 443 1811 459
rect 1777 425 1811 443
rect 2237 443 2271 459
rect 2237 425 2271 443
rect 2605 443 2639 459
rect 2605 425 2639 443
rect 949 307 983 341
rect 1041 307 1075 341
rect 1317 307 1351 341
rect 1501 307 1535 341
rect 1685 307 1719 341
rect 2053 307 2087 341
rect 2329 307 2363 341
rect 2513 307 2547 341
rect 213 221 247 255
rect 673 221 707 255
rect 1041 221 1075 255
rect 1133 221 1167 255
rect 1409 221 1443 255
rect 1593 221 1627 255
rect 1961 221 1995 255
rect 2145 221 2179 255
rect 2421 221 2455 255
rect 2697 221 2731 255
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 489 101 523 119
rect 489 85 523 101
rect 857 101 891 119
rect 857 85 891 101
rect 1225 101 1259 119
rect 1225 85 1259 101
rect 1685 101 1719 119
rect 1685 85 1719 101
rect 2237 101 2271 119
rect 2237 85 2271 101
rect 2605 101 2639 119
rect 2605 85 2639 101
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
rect 2697 -17 2731 17
rect 2789 -17 2823 17
<< metal1 >>
rect 0 1105 2852 1136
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
rect 2547 1071 2605 1105
rect 2639 1071 2697 1105
rect 2731 1071 2789 1105
rect 2823 1071 2852 1105
rect 0 1040 2852 1071
rect 106 1003 170 1009
rect 106 969 121 1003
rect 155 969 170 1003
rect 106 663 170 969
rect 382 1003 446 1009
rect 382 969 397 1003
rect 431 969 446 1003
rect 382 944 446 969
rect 382 892 388 944
rect 440 892 446 944
rect 198 824 204 876
rect 256 824 262 876
rect 198 781 262 824
rect 198 747 213 781
rect 247 747 262 781
rect 198 741 262 747
rect 290 867 354 873
rect 290 833 305 867
rect 339 833 354 867
rect 106 629 121 663
rect 155 629 170 663
rect 106 623 170 629
rect 290 672 354 833
rect 290 620 296 672
rect 348 620 354 672
rect 382 663 446 892
rect 474 960 480 1012
rect 532 960 538 1012
rect 474 867 538 960
rect 474 833 489 867
rect 523 833 538 867
rect 474 827 538 833
rect 566 960 572 1012
rect 624 960 630 1012
rect 658 960 664 1012
rect 716 960 722 1012
rect 842 960 848 1012
rect 900 960 906 1012
rect 382 629 397 663
rect 431 629 446 663
rect 382 623 446 629
rect 566 663 630 960
rect 842 867 906 960
rect 1026 1003 1090 1009
rect 1026 969 1041 1003
rect 1075 969 1090 1003
rect 842 833 857 867
rect 891 833 906 867
rect 842 827 906 833
rect 934 892 940 944
rect 992 892 998 944
rect 934 867 998 892
rect 934 833 949 867
rect 983 833 998 867
rect 934 827 998 833
rect 1026 808 1090 969
rect 1210 960 1216 1012
rect 1268 960 1274 1012
rect 1210 867 1274 960
rect 1210 833 1225 867
rect 1259 833 1274 867
rect 1210 827 1274 833
rect 1302 960 1308 1012
rect 1360 960 1366 1012
rect 1486 960 1492 1012
rect 1544 960 1550 1012
rect 1578 1003 1642 1009
rect 1578 969 1593 1003
rect 1627 969 1642 1003
rect 1302 867 1366 960
rect 1302 833 1317 867
rect 1351 833 1366 867
rect 1302 827 1366 833
rect 1578 808 1642 969
rect 1670 1003 1734 1009
rect 1670 969 1685 1003
rect 1719 969 1734 1003
rect 1670 944 1734 969
rect 1670 892 1676 944
rect 1728 892 1734 944
rect 1762 1003 1826 1009
rect 1762 969 1777 1003
rect 1811 969 1826 1003
rect 1762 876 1826 969
rect 1854 960 1860 1012
rect 1912 960 1918 1012
rect 2406 1003 2470 1009
rect 2406 969 2421 1003
rect 2455 969 2470 1003
rect 2406 944 2470 969
rect 2406 892 2412 944
rect 2464 892 2470 944
rect 2590 1003 2654 1009
rect 2590 969 2605 1003
rect 2639 969 2654 1003
rect 1762 824 1768 876
rect 1820 824 1826 876
rect 1854 867 1918 873
rect 1854 833 1869 867
rect 1903 833 1918 867
rect 750 756 756 808
rect 808 756 814 808
rect 750 747 765 756
rect 799 747 814 756
rect 750 741 814 747
rect 934 781 998 787
rect 934 747 949 781
rect 983 747 998 781
rect 934 740 998 747
rect 934 688 940 740
rect 992 688 998 740
rect 1026 756 1032 808
rect 1084 756 1090 808
rect 566 629 581 663
rect 615 629 630 663
rect 566 623 630 629
rect 1026 663 1090 756
rect 1026 629 1041 663
rect 1075 629 1090 663
rect 1026 623 1090 629
rect 1118 781 1182 787
rect 1118 747 1133 781
rect 1167 747 1182 781
rect 1118 672 1182 747
rect 1302 781 1366 787
rect 1302 747 1317 781
rect 1351 747 1366 781
rect 1302 740 1366 747
rect 1394 756 1400 808
rect 1452 756 1458 808
rect 1578 756 1584 808
rect 1636 756 1642 808
rect 1394 747 1409 756
rect 1443 747 1458 756
rect 1394 741 1458 747
rect 1302 688 1308 740
rect 1360 688 1366 740
rect 1854 740 1918 833
rect 1946 824 1952 876
rect 2004 824 2010 876
rect 1946 781 2010 824
rect 2130 867 2194 873
rect 2130 833 2145 867
rect 2179 833 2194 867
rect 1946 747 1961 781
rect 1995 747 2010 781
rect 1946 741 2010 747
rect 2038 756 2044 808
rect 2096 756 2102 808
rect 1854 688 1860 740
rect 1912 688 1918 740
rect 1118 620 1124 672
rect 1176 620 1182 672
rect 2038 663 2102 756
rect 2038 629 2053 663
rect 2087 629 2102 663
rect 2038 623 2102 629
rect 2130 781 2194 833
rect 2130 747 2145 781
rect 2179 747 2194 781
rect 2130 672 2194 747
rect 2130 620 2136 672
rect 2188 620 2194 672
rect 2222 824 2228 876
rect 2280 824 2286 876
rect 2222 663 2286 824
rect 2314 867 2378 873
rect 2314 833 2329 867
rect 2363 833 2378 867
rect 2314 808 2378 833
rect 2590 808 2654 969
rect 2314 756 2320 808
rect 2372 756 2378 808
rect 2406 756 2412 808
rect 2464 756 2470 808
rect 2406 747 2421 756
rect 2455 747 2470 756
rect 2406 741 2470 747
rect 2590 756 2596 808
rect 2648 756 2654 808
rect 2222 629 2237 663
rect 2271 629 2286 663
rect 2222 623 2286 629
rect 2590 663 2654 756
rect 2682 867 2746 873
rect 2682 833 2697 867
rect 2731 833 2746 867
rect 2682 740 2746 833
rect 2682 688 2688 740
rect 2740 688 2746 740
rect 2590 629 2605 663
rect 2639 629 2654 663
rect 2590 623 2654 629
rect 0 561 2852 592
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
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
rect 0 496 2852 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 264 170 425
rect 290 459 354 465
rect 290 425 305 459
rect 339 425 354 459
rect 290 400 354 425
rect 106 212 112 264
rect 164 212 170 264
rect 198 348 204 400
rect 256 348 262 400
rect 198 255 262 348
rect 198 221 213 255
rect 247 221 262 255
rect 198 215 262 221
rect 290 348 296 400
rect 348 348 354 400
rect 106 119 170 212
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 290 119 354 348
rect 290 85 305 119
rect 339 85 354 119
rect 290 79 354 85
rect 474 459 538 465
rect 474 425 489 459
rect 523 425 538 459
rect 474 332 538 425
rect 750 459 814 465
rect 750 425 765 459
rect 799 425 814 459
rect 474 280 480 332
rect 532 280 538 332
rect 474 119 538 280
rect 658 280 664 332
rect 716 280 722 332
rect 658 255 722 280
rect 658 221 673 255
rect 707 221 722 255
rect 658 215 722 221
rect 750 196 814 425
rect 1026 416 1032 468
rect 1084 416 1090 468
rect 934 341 998 347
rect 934 307 949 341
rect 983 307 998 341
rect 750 144 756 196
rect 808 144 814 196
rect 842 144 848 196
rect 900 144 906 196
rect 474 85 489 119
rect 523 85 538 119
rect 474 79 538 85
rect 842 119 906 144
rect 842 85 857 119
rect 891 85 906 119
rect 842 79 906 85
rect 934 128 998 307
rect 1026 341 1090 416
rect 1210 459 1274 465
rect 1210 425 1225 459
rect 1259 425 1274 459
rect 1026 307 1041 341
rect 1075 307 1090 341
rect 1026 301 1090 307
rect 1118 348 1124 400
rect 1176 348 1182 400
rect 1026 255 1090 261
rect 1026 221 1041 255
rect 1075 221 1090 255
rect 1026 196 1090 221
rect 1118 255 1182 348
rect 1118 221 1133 255
rect 1167 221 1182 255
rect 1118 215 1182 221
rect 1026 144 1032 196
rect 1084 144 1090 196
rect 934 76 940 128
rect 992 76 998 128
rect 1210 128 1274 425
rect 1486 416 1492 468
rect 1544 416 1550 468
rect 1302 341 1366 347
rect 1302 307 1317 341
rect 1351 307 1366 341
rect 1302 264 1366 307
rect 1486 341 1550 416
rect 1762 459 1826 465
rect 1762 425 1777 459
rect 1811 425 1826 459
rect 1486 307 1501 341
rect 1535 307 1550 341
rect 1670 341 1734 347
rect 1670 332 1685 341
rect 1719 332 1734 341
rect 1486 301 1550 307
rect 1302 212 1308 264
rect 1360 212 1366 264
rect 1578 280 1584 332
rect 1636 280 1642 332
rect 1670 280 1676 332
rect 1728 280 1734 332
rect 1394 255 1458 261
rect 1394 221 1409 255
rect 1443 221 1458 255
rect 1394 196 1458 221
rect 1578 255 1642 280
rect 1578 221 1593 255
rect 1627 221 1642 255
rect 1578 215 1642 221
rect 1394 144 1400 196
rect 1452 144 1458 196
rect 1762 128 1826 425
rect 2222 459 2286 465
rect 2222 425 2237 459
rect 2271 425 2286 459
rect 2130 348 2136 400
rect 2188 348 2194 400
rect 2038 341 2102 347
rect 2038 307 2053 341
rect 2087 307 2102 341
rect 1946 255 2010 261
rect 1946 221 1961 255
rect 1995 221 2010 255
rect 1946 196 2010 221
rect 1946 144 1952 196
rect 2004 144 2010 196
rect 1210 76 1216 128
rect 1268 76 1274 128
rect 1670 76 1676 128
rect 1728 76 1734 128
rect 1762 76 1768 128
rect 1820 76 1826 128
rect 2038 128 2102 307
rect 2130 255 2194 348
rect 2130 221 2145 255
rect 2179 221 2194 255
rect 2130 215 2194 221
rect 2222 332 2286 425
rect 2590 459 2654 465
rect 2590 425 2605 459
rect 2639 425 2654 459
rect 2222 280 2228 332
rect 2280 280 2286 332
rect 2038 76 2044 128
rect 2096 76 2102 128
rect 2222 119 2286 280
rect 2314 341 2378 347
rect 2314 307 2329 341
rect 2363 307 2378 341
rect 2314 264 2378 307
rect 2314 212 2320 264
rect 2372 212 2378 264
rect 2498 341 2562 347
rect 2498 307 2513 341
rect 2547 307 2562 341
rect 2406 255 2470 261
rect 2406 221 2421 255
rect 2455 221 2470 255
rect 2406 196 2470 221
rect 2406 144 2412 196
rect 2464 144 2470 196
rect 2222 85 2237 119
rect 2271 85 2286 119
rect 2222 79 2286 85
rect 2498 128 2562 307
rect 2498 76 2504 128
rect 2556 76 2562 128
rect 2590 119 2654 425
rect 2682 280 2688 332
rect 2740 280 2746 332
rect 2682 255 2746 280
rect 2682 221 2697 255
rect 2731 221 2746 255
rect 2682 215 2746 221
rect 2590 85 2605 119
rect 2639 85 2654 119
rect 2590 79 2654 85
rect 0 17 2852 48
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
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 0 -48 2852 -17
<< via1 >>
rect 388 892 440 944
rect 204 824 256 876
rect 296 620 348 672
rect 480 960 532 1012
rect 572 960 624 1012
rect 664 1003 716 1012
rect 664 969 673 1003
rect 673 969 707 1003
rect 707 969 716 1003
rect 664 960 716 969
rect 848 960 900 1012
rect 940 892 992 944
rect 1216 960 1268 1012
rect 1308 960 1360 1012
rect 1492 1003 1544 1012
rect 1492 969 1501 1003
rect 1501 969 1535 1003
rect 1535 969 1544 1003
rect 1492 960 1544 969
rect 1676 892 1728 944
rect 1860 1003 1912 1012
rect 1860 969 1869 1003
rect 1869 969 1903 1003
rect 1903 969 1912 1003
rect 1860 960 1912 969
rect 2412 892 2464 944
rect 1768 824 1820 876
rect 756 781 808 808
rect 756 756 765 781
rect 765 756 799 781
rect 799 756 808 781
rect 940 688 992 740
rect 1032 756 1084 808
rect 1400 781 1452 808
rect 1400 756 1409 781
rect 1409 756 1443 781
rect 1443 756 1452 781
rect 1584 756 1636 808
rect 1308 688 1360 740
rect 1952 824 2004 876
rect 2044 756 2096 808
rect 1860 688 1912 740
rect 1124 620 1176 672
rect 2136 620 2188 672
rect 2228 824 2280 876
rect 2320 756 2372 808
rect 2412 781 2464 808
rect 2412 756 2421 781
rect 2421 756 2455 781
rect 2455 756 2464 781
rect 2596 756 2648 808
rect 2688 688 2740 740
rect 112 212 164 264
rect 204 348 256 400
rect 296 348 348 400
rect 480 280 532 332
rect 664 280 716 332
rect 1032 416 1084 468
rect 756 144 808 196
rect 848 144 900 196
rect 1124 348 1176 400
rect 1032 144 1084 196
rect 940 76 992 128
rect 1492 416 1544 468
rect 1308 212 1360 264
rect 1584 280 1636 332
rect 1676 307 1685 332
rect 1685 307 1719 332
rect 1719 307 1728 332
rect 1676 280 1728 307
rect 1400 144 1452 196
rect 2136 348 2188 400
rect 1952 144 2004 196
rect 1216 119 1268 128
rect 1216 85 1225 119
rect 1225 85 1259 119
rect 1259 85 1268 119
rect 1216 76 1268 85
rect 1676 119 1728 128
rect 1676 85 1685 119
rect 1685 85 1719 119
rect 1719 85 1728 119
rect 1676 76 1728 85
rect 1768 76 1820 128
rect 2228 280 2280 332
rect 2044 76 2096 128
rect 2320 212 2372 264
rect 2412 144 2464 196
rect 2504 76 2556 128
rect 2688 280 2740 332
<< metal2 >>
rect 474 1000 480 1012
rect 32 972 480 1000
rect 32 320 60 972
rect 474 960 480 972
rect 532 960 538 1012
rect 566 960 572 1012
rect 624 1000 630 1012
rect 658 1000 664 1012
rect 624 972 664 1000
rect 624 960 630 972
rect 658 960 664 972
rect 716 1000 722 1012
rect 842 1000 848 1012
rect 716 972 848 1000
rect 716 960 722 972
rect 842 960 848 972
rect 900 1000 906 1012
rect 1210 1000 1216 1012
rect 900 972 1216 1000
rect 900 960 906 972
rect 1210 960 1216 972
rect 1268 1000 1274 1012
rect 1302 1000 1308 1012
rect 1268 972 1308 1000
rect 1268 960 1274 972
rect 1302 960 1308 972
rect 1360 960 1366 1012
rect 1486 960 1492 1012
rect 1544 1000 1550 1012
rect 1854 1000 1860 1012
rect 1544 972 1860 1000
rect 1544 960 1550 972
rect 1854 960 1860 972
rect 1912 960 1918 1012
rect 382 892 388 944
rect 440 932 446 944
rect 934 932 940 944
rect 440 904 940 932
rect 440 892 446 904
rect 934 892 940 904
rect 992 892 998 944
rect 1670 892 1676 944
rect 1728 932 1734 944
rect 2406 932 2412 944
rect 1728 904 2412 932
rect 1728 892 1734 904
rect 2406 892 2412 904
rect 2464 892 2470 944
rect 198 824 204 876
rect 256 864 262 876
rect 1762 864 1768 876
rect 256 836 1768 864
rect 256 824 262 836
rect 1762 824 1768 836
rect 1820 864 1826 876
rect 1946 864 1952 876
rect 1820 836 1952 864
rect 1820 824 1826 836
rect 1946 824 1952 836
rect 2004 864 2010 876
rect 2222 864 2228 876
rect 2004 836 2228 864
rect 2004 824 2010 836
rect 2222 824 2228 836
rect 2280 824 2286 876
rect 750 756 756 808
rect 808 796 814 808
rect 1026 796 1032 808
rect 808 768 1032 796
rect 808 756 814 768
rect 1026 756 1032 768
rect 1084 796 1090 808
rect 1394 796 1400 808
rect 1084 768 1400 796
rect 1084 756 1090 768
rect 1394 756 1400 768
rect 1452 756 1458 808
rect 1578 756 1584 808
rect 1636 796 1642 808
rect 2038 796 2044 808
rect 1636 768 2044 796
rect 1636 756 1642 768
rect 2038 756 2044 768
rect 2096 796 2102 808
rect 2314 796 2320 808
rect 2096 768 2320 796
rect 2096 756 2102 768
rect 2314 756 2320 768
rect 2372 756 2378 808
rect 2406 756 2412 808
rect 2464 796 2470 808
rect 2590 796 2596 808
rect 2464 768 2596 796
rect 2464 756 2470 768
rect 2590 756 2596 768
rect 2648 756 2654 808
rect 934 728 940 740
rect 124 700 940 728
rect 124 456 152 700
rect 934 688 940 700
rect 992 728 998 740
rect 1302 728 1308 740
rect 992 700 1308 728
rect 992 688 998 700
rect 1302 688 1308 700
rect 1360 688 1366 740
rect 1854 688 1860 740
rect 1912 728 1918 740
rect 2682 728 2688 740
rect 1912 700 2688 728
rect 1912 688 1918 700
rect 2682 688 2688 700
rect 2740 728 2746 740
rect 2740 700 2820 728
rect 2740 688 2746 700
rect 290 620 296 672
rect 348 660 354 672
rect 1118 660 1124 672
rect 348 632 1124 660
rect 348 620 354 632
rect 1118 620 1124 632
rect 1176 660 1182 672
rect 2130 660 2136 672
rect 1176 632 2136 660
rect 1176 620 1182 632
rect 1026 456 1032 468
rect 124 428 1032 456
rect 1026 416 1032 428
rect 1084 456 1090 468
rect 1486 456 1492 468
rect 1084 428 1492 456
rect 1084 416 1090 428
rect 1486 416 1492 428
rect 1544 416 1550 468
rect 198 348 204 400
rect 256 388 262 400
rect 290 388 296 400
rect 256 360 296 388
rect 256 348 262 360
rect 290 348 296 360
rect 348 388 354 400
rect 1118 388 1124 400
rect 348 360 1124 388
rect 348 348 354 360
rect 1118 348 1124 360
rect 1176 388 1182 400
rect 1596 388 1624 632
rect 2130 620 2136 632
rect 2188 620 2194 672
rect 2130 388 2136 400
rect 1176 360 2136 388
rect 1176 348 1182 360
rect 2130 348 2136 360
rect 2188 348 2194 400
rect 474 320 480 332
rect 32 292 480 320
rect 474 280 480 292
rect 532 320 538 332
rect 658 320 664 332
rect 532 292 664 320
rect 532 280 538 292
rect 658 280 664 292
rect 716 320 722 332
rect 1578 320 1584 332
rect 716 292 1584 320
rect 716 280 722 292
rect 1578 280 1584 292
rect 1636 280 1642 332
rect 1670 280 1676 332
rect 1728 320 1734 332
rect 2222 320 2228 332
rect 1728 292 2228 320
rect 1728 280 1734 292
rect 2222 280 2228 292
rect 2280 320 2286 332
rect 2682 320 2688 332
rect 2280 292 2688 320
rect 2280 280 2286 292
rect 2682 280 2688 292
rect 2740 280 2746 332
rect 106 212 112 264
rect 164 252 170 264
rect 1302 252 1308 264
rect 164 224 1308 252
rect 164 212 170 224
rect 1302 212 1308 224
rect 1360 252 1366 264
rect 2314 252 2320 264
rect 1360 224 2320 252
rect 1360 212 1366 224
rect 2314 212 2320 224
rect 2372 212 2378 264
rect 750 144 756 196
rect 808 184 814 196
rect 842 184 848 196
rect 808 156 848 184
rect 808 144 814 156
rect 842 144 848 156
rect 900 184 906 196
rect 1026 184 1032 196
rect 900 156 1032 184
rect 900 144 906 156
rect 1026 144 1032 156
rect 1084 184 1090 196
rect 1394 184 1400 196
rect 1084 156 1400 184
rect 1084 144 1090 156
rect 1394 144 1400 156
rect 1452 184 1458 196
rect 1946 184 1952 196
rect 1452 156 1952 184
rect 1452 144 1458 156
rect 1946 144 1952 156
rect 2004 184 2010 196
rect 2406 184 2412 196
rect 2004 156 2412 184
rect 2004 144 2010 156
rect 2406 144 2412 156
rect 2464 144 2470 196
rect 934 76 940 128
rect 992 116 998 128
rect 1210 116 1216 128
rect 992 88 1216 116
rect 992 76 998 88
rect 1210 76 1216 88
rect 1268 76 1274 128
rect 1670 76 1676 128
rect 1728 116 1734 128
rect 1762 116 1768 128
rect 1728 88 1768 116
rect 1728 76 1734 88
rect 1762 76 1768 88
rect 1820 116 1826 128
rect 2038 116 2044 128
rect 1820 88 2044 116
rect 1820 76 1826 88
rect 2038 76 2044 88
rect 2096 116 2102 128
rect 2498 116 2504 128
rect 2096 88 2504 116
rect 2096 76 2102 88
rect 2498 76 2504 88
rect 2556 116 2562 128
rect 2792 116 2820 700
rect 2556 88 2820 116
rect 2556 76 2562 88
<< labels >>
rlabel viali 690 986 690 986 0 SH
rlabel locali 259 307 339 341 0 CLK
port 1 nsew signal input
rlabel locali 1041 307 1121 341 0 D
port 2 nsew signal input
rlabel locali 535 307 615 341 0 RESET_B
port 3 nsew signal input
rlabel locali 2605 51 2639 67 0 Q
port 4 nsew signal output
rlabel locali 121 969 155 987 0 ERR
port 5 nsew signal output
rlabel metal1 0 496 2852 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 7 nsew power bidirectional abutment
rlabel metal1 0 -48 2852 48 0 VGND
port 8 nsew ground bidirectional abutment
rlabel metal1 0 1040 2852 1136 0 VGND
port 8 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 9 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 9 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2852 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_HVTP
string MASKHINTS_LVTN
string MASKHINTS_NSDM
string MASKHINTS_PSDM
<< end >>
