magic
tech sky130A
magscale 1 2
timestamp 1797574682
<< checkpaint >>
rect -1260 2087 3284 2396
rect -1298 -999 3322 2087
rect -1260 -1308 3284 -999
<< nwell >>
rect -38 261 2062 827
<< pwell >>
rect 0 827 2024 1088
rect 0 0 2024 261
<< scnmos >>
rect 1181 937 1211 1041
rect 1273 937 1303 1041
rect 1641 957 1671 1041
rect 1733 957 1763 1041
rect 169 47 199 151
rect 445 47 475 151
rect 537 47 567 151
rect 629 47 659 151
rect 721 47 751 151
rect 1273 47 1303 151
rect 1549 47 1579 131
rect 1641 47 1671 131
rect 1733 47 1763 131
rect 1825 47 1855 131
<< scpmos >>
rect 169 591 199 675
rect 721 591 751 695
rect 813 591 843 695
rect 1641 591 1671 699
rect 1733 591 1763 699
rect 169 393 199 497
rect 537 393 567 497
rect 629 393 659 497
rect 905 393 935 497
rect 997 393 1027 497
rect 1273 393 1303 497
rect 1549 413 1579 497
rect 1641 413 1671 497
rect 1733 413 1763 497
rect 1825 413 1855 497
<< scpmoshvt >>
rect 445 591 475 675
<< nmoslvt >>
rect 169 915 199 1041
rect 537 915 567 1041
rect 629 915 659 1041
rect 721 915 751 1041
rect 813 915 843 1041
<< ndiff >>
rect 109 1021 169 1041
rect 109 987 121 1021
rect 155 987 169 1021
rect 109 915 169 987
rect 199 1021 259 1041
rect 199 987 213 1021
rect 247 987 259 1021
rect 199 915 259 987
rect 477 1021 537 1041
rect 477 987 489 1021
rect 523 987 537 1021
rect 477 915 537 987
rect 567 1021 629 1041
rect 567 987 581 1021
rect 615 987 629 1021
rect 567 915 629 987
rect 659 1021 721 1041
rect 659 987 673 1021
rect 707 987 721 1021
rect 659 915 721 987
rect 751 1021 813 1041
rect 751 987 765 1021
rect 799 987 813 1021
rect 751 915 813 987
rect 843 1021 903 1041
rect 843 987 857 1021
rect 891 987 903 1021
rect 843 915 903 987
rect 1121 1021 1181 1041
rect 1121 987 1133 1021
rect 1167 987 1181 1021
rect 1121 937 1181 987
rect 1211 1021 1273 1041
rect 1211 987 1225 1021
rect 1259 987 1273 1021
rect 1211 937 1273 987
rect 1303 1021 1363 1041
rect 1303 987 1317 1021
rect 1351 987 1363 1021
rect 1303 937 1363 987
rect 1581 1021 1641 1041
rect 1581 987 1593 1021
rect 1627 987 1641 1021
rect 1581 957 1641 987
rect 1671 1021 1733 1041
rect 1671 987 1685 1021
rect 1719 987 1733 1021
rect 1671 957 1733 987
rect 1763 1021 1823 1041
rect 1763 987 1777 1021
rect 1811 987 1823 1021
rect 1763 957 1823 987
rect 109 101 169 151
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 259 151
rect 199 67 213 101
rect 247 67 259 101
rect 199 47 259 67
rect 385 101 445 151
rect 385 67 397 101
rect 431 67 445 101
rect 385 47 445 67
rect 475 101 537 151
rect 475 67 489 101
rect 523 67 537 101
rect 475 47 537 67
rect 567 101 629 151
rect 567 67 581 101
rect 615 67 629 101
rect 567 47 629 67
rect 659 101 721 151
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 811 151
rect 751 67 765 101
rect 799 67 811 101
rect 751 47 811 67
rect 1213 101 1273 151
rect 1213 67 1225 101
rect 1259 67 1273 101
rect 1213 47 1273 67
rect 1303 101 1363 151
rect 1303 67 1317 101
rect 1351 67 1363 101
rect 1303 47 1363 67
rect 1489 101 1549 131
rect 1489 67 1501 101
rect 1535 67 1549 101
rect 1489 47 1549 67
rect 1579 101 1641 131
rect 1579 67 1593 101
rect 1627 67 1641 101
rect 1579 47 1641 67
rect 1671 101 1733 131
rect 1671 67 1685 101
rect 1719 67 1733 101
rect 1671 47 1733 67
rect 1763 101 1825 131
rect 1763 67 1777 101
rect 1811 67 1825 101
rect 1763 47 1825 67
rect 1855 101 1915 131
rect 1855 67 1869 101
rect 1903 67 1915 101
rect 1855 47 1915 67
<< pdiff >>
rect 109 645 169 675
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 259 675
rect 199 611 213 645
rect 247 611 259 645
rect 199 591 259 611
rect 385 645 445 675
rect 385 611 397 645
rect 431 611 445 645
rect 385 591 445 611
rect 475 645 535 675
rect 475 611 489 645
rect 523 611 535 645
rect 475 591 535 611
rect 661 645 721 695
rect 661 611 673 645
rect 707 611 721 645
rect 661 591 721 611
rect 751 645 813 695
rect 751 611 765 645
rect 799 611 813 645
rect 751 591 813 611
rect 843 645 903 695
rect 843 611 857 645
rect 891 611 903 645
rect 843 591 903 611
rect 1581 645 1641 699
rect 1581 611 1593 645
rect 1627 611 1641 645
rect 1581 591 1641 611
rect 1671 645 1733 699
rect 1671 611 1685 645
rect 1719 611 1733 645
rect 1671 591 1733 611
rect 1763 645 1823 699
rect 1763 611 1777 645
rect 1811 611 1823 645
rect 1763 591 1823 611
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 393 169 443
rect 199 477 259 497
rect 199 443 213 477
rect 247 443 259 477
rect 199 393 259 443
rect 477 477 537 497
rect 477 443 489 477
rect 523 443 537 477
rect 477 393 537 443
rect 567 477 629 497
rect 567 443 581 477
rect 615 443 629 477
rect 567 393 629 443
rect 659 477 719 497
rect 659 443 673 477
rect 707 443 719 477
rect 659 393 719 443
rect 845 477 905 497
rect 845 443 857 477
rect 891 443 905 477
rect 845 393 905 443
rect 935 477 997 497
rect 935 443 949 477
rect 983 443 997 477
rect 935 393 997 443
rect 1027 477 1087 497
rect 1027 443 1041 477
rect 1075 443 1087 477
rect 1027 393 1087 443
rect 1213 477 1273 497
rect 1213 443 1225 477
rect 1259 443 1273 477
rect 1213 393 1273 443
rect 1303 477 1363 497
rect 1303 443 1317 477
rect 1351 443 1363 477
rect 1303 393 1363 443
rect 1489 477 1549 497
rect 1489 443 1501 477
rect 1535 443 1549 477
rect 1489 413 1549 443
rect 1579 477 1641 497
rect 1579 443 1593 477
rect 1627 443 1641 477
rect 1579 413 1641 443
rect 1671 477 1733 497
rect 1671 443 1685 477
rect 1719 443 1733 477
rect 1671 413 1733 443
rect 1763 477 1825 497
rect 1763 443 1777 477
rect 1811 443 1825 477
rect 1763 413 1825 443
rect 1855 477 1915 497
rect 1855 443 1869 477
rect 1903 443 1915 477
rect 1855 413 1915 443
<< ndiffc >>
rect 121 987 155 1021
rect 213 987 247 1021
rect 489 987 523 1021
rect 581 987 615 1021
rect 673 987 707 1021
rect 765 987 799 1021
rect 857 987 891 1021
rect 1133 987 1167 1021
rect 1225 987 1259 1021
rect 1317 987 1351 1021
rect 1593 987 1627 1021
rect 1685 987 1719 1021
rect 1777 987 1811 1021
rect 121 67 155 101
rect 213 67 247 101
rect 397 67 431 101
rect 489 67 523 101
rect 581 67 615 101
rect 673 67 707 101
rect 765 67 799 101
rect 1225 67 1259 101
rect 1317 67 1351 101
rect 1501 67 1535 101
rect 1593 67 1627 101
rect 1685 67 1719 101
rect 1777 67 1811 101
rect 1869 67 1903 101
<< pdiffc >>
rect 121 611 155 645
rect 213 611 247 645
rect 397 611 431 645
rect 489 611 523 645
rect 673 611 707 645
rect 765 611 799 645
rect 857 611 891 645
rect 1593 611 1627 645
rect 1685 611 1719 645
rect 1777 611 1811 645
rect 121 443 155 477
rect 213 443 247 477
rect 489 443 523 477
rect 581 443 615 477
rect 673 443 707 477
rect 857 443 891 477
rect 949 443 983 477
rect 1041 443 1075 477
rect 1225 443 1259 477
rect 1317 443 1351 477
rect 1501 443 1535 477
rect 1593 443 1627 477
rect 1685 443 1719 477
rect 1777 443 1811 477
rect 1869 443 1903 477
<< poly >>
rect 169 1041 199 1067
rect 537 1041 567 1067
rect 629 1041 659 1067
rect 721 1041 751 1067
rect 813 1041 843 1067
rect 1181 1041 1211 1067
rect 1273 1041 1303 1067
rect 1641 1041 1671 1067
rect 1733 1041 1763 1067
rect 169 883 199 915
rect 157 867 211 883
rect 157 833 167 867
rect 201 833 211 867
rect 157 817 211 833
rect 433 867 487 883
rect 433 833 443 867
rect 477 833 487 867
rect 433 817 487 833
rect 169 675 199 817
rect 445 675 475 817
rect 537 797 567 915
rect 629 883 659 915
rect 617 867 671 883
rect 617 833 627 867
rect 661 833 671 867
rect 617 817 671 833
rect 721 797 751 915
rect 813 883 843 915
rect 1181 883 1211 937
rect 801 867 855 883
rect 801 833 811 867
rect 845 833 855 867
rect 801 817 855 833
rect 1169 867 1223 883
rect 1169 833 1179 867
rect 1213 833 1223 867
rect 1169 817 1223 833
rect 525 781 579 797
rect 525 747 535 781
rect 569 747 579 781
rect 525 731 579 747
rect 709 781 763 797
rect 709 747 719 781
rect 753 747 763 781
rect 709 731 763 747
rect 721 695 751 731
rect 813 695 843 817
rect 1273 797 1303 937
rect 1641 883 1671 957
rect 1629 867 1683 883
rect 1629 833 1639 867
rect 1673 833 1683 867
rect 1629 817 1683 833
rect 1261 781 1315 797
rect 1261 747 1271 781
rect 1305 747 1315 781
rect 1261 731 1315 747
rect 1641 699 1671 817
rect 1733 797 1763 957
rect 1721 781 1775 797
rect 1721 747 1731 781
rect 1765 747 1775 781
rect 1721 731 1775 747
rect 1733 699 1763 731
rect 169 565 199 591
rect 445 565 475 591
rect 721 565 751 591
rect 813 565 843 591
rect 1641 565 1671 591
rect 1733 565 1763 591
rect 169 497 199 523
rect 537 497 567 523
rect 629 497 659 523
rect 905 497 935 523
rect 997 497 1027 523
rect 1273 497 1303 523
rect 1549 497 1579 523
rect 1641 497 1671 523
rect 1733 497 1763 523
rect 1825 497 1855 523
rect 169 271 199 393
rect 537 357 567 393
rect 525 341 579 357
rect 525 307 535 341
rect 569 307 579 341
rect 525 291 579 307
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 433 255 487 271
rect 433 221 443 255
rect 477 221 487 255
rect 433 205 487 221
rect 169 151 199 205
rect 445 151 475 205
rect 537 151 567 291
rect 629 271 659 393
rect 709 341 763 357
rect 709 307 719 341
rect 753 307 763 341
rect 709 291 763 307
rect 617 255 671 271
rect 617 221 627 255
rect 661 221 671 255
rect 617 205 671 221
rect 629 151 659 205
rect 721 151 751 291
rect 905 271 935 393
rect 997 357 1027 393
rect 985 341 1039 357
rect 985 307 995 341
rect 1029 307 1039 341
rect 985 291 1039 307
rect 1273 271 1303 393
rect 1549 271 1579 413
rect 1641 357 1671 413
rect 1629 341 1683 357
rect 1629 307 1639 341
rect 1673 307 1683 341
rect 1629 291 1683 307
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 1261 255 1315 271
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 1261 205 1315 221
rect 1537 255 1591 271
rect 1537 221 1547 255
rect 1581 221 1591 255
rect 1537 205 1591 221
rect 1273 151 1303 205
rect 1549 131 1579 205
rect 1641 131 1671 291
rect 1733 271 1763 413
rect 1825 357 1855 413
rect 1813 341 1867 357
rect 1813 307 1823 341
rect 1857 307 1867 341
rect 1813 291 1867 307
rect 1721 255 1775 271
rect 1721 221 1731 255
rect 1765 221 1775 255
rect 1721 205 1775 221
rect 1733 131 1763 205
rect 1825 131 1855 291
rect 169 21 199 47
rect 445 21 475 47
rect 537 21 567 47
rect 629 21 659 47
rect 721 21 751 47
rect 1273 21 1303 47
rect 1549 21 1579 47
rect 1641 21 1671 47
rect 1733 21 1763 47
rect 1825 21 1855 47
<< polycont >>
rect 167 833 201 867
rect 443 833 477 867
rect 627 833 661 867
rect 811 833 845 867
rect 1179 833 1213 867
rect 535 747 569 781
rect 719 747 753 781
rect 1639 833 1673 867
rect 1271 747 1305 781
rect 1731 747 1765 781
rect 535 307 569 341
rect 167 221 201 255
rect 443 221 477 255
rect 719 307 753 341
rect 627 221 661 255
rect 995 307 1029 341
rect 1639 307 1673 341
rect 903 221 937 255
rect 1271 221 1305 255
rect 1547 221 1581 255
rect 1823 307 1857 341
rect 1731 221 1765 255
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
rect 1995 1071 2024 1105
rect 121 1021 155 1071
rect 121 971 155 987
rect 213 1021 247 1037
rect 489 1021 523 1037
rect 581 1021 615 1037
rect 581 971 615 987
rect 673 1021 707 1037
rect 765 1021 799 1037
rect 765 971 799 987
rect 857 1021 891 1037
rect 1133 1021 1167 1037
rect 1225 1021 1259 1071
rect 1225 971 1259 987
rect 1317 1021 1351 1037
rect 1593 1021 1627 1037
rect 1685 1021 1719 1071
rect 1685 971 1719 987
rect 1777 1021 1811 1037
rect 155 833 167 867
rect 201 833 217 867
rect 431 833 443 867
rect 477 833 493 867
rect 611 833 627 867
rect 661 833 673 867
rect 799 833 811 867
rect 845 833 861 867
rect 1163 833 1179 867
rect 1213 833 1225 867
rect 1623 833 1639 867
rect 1673 833 1689 867
rect 1639 781 1673 833
rect 519 747 535 781
rect 569 747 581 781
rect 703 747 719 781
rect 753 747 765 781
rect 1259 747 1271 781
rect 1305 747 1321 781
rect 1639 747 1685 781
rect 1719 747 1731 781
rect 1765 747 1781 781
rect 121 645 155 661
rect 121 561 155 611
rect 213 595 247 611
rect 397 645 431 661
rect 397 561 431 611
rect 489 595 523 611
rect 673 595 707 611
rect 765 645 799 661
rect 765 561 799 611
rect 857 595 891 611
rect 1593 595 1627 611
rect 1685 645 1719 661
rect 1685 561 1719 611
rect 1777 595 1811 611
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
rect 1995 527 2024 561
rect 121 477 155 493
rect 213 477 247 527
rect 213 427 247 443
rect 489 477 523 493
rect 581 477 615 493
rect 673 477 707 493
rect 857 477 891 493
rect 949 477 983 527
rect 949 427 983 443
rect 1041 477 1075 493
rect 1225 477 1259 527
rect 1225 427 1259 443
rect 1317 477 1351 493
rect 1501 477 1535 493
rect 1593 477 1627 493
rect 1593 427 1627 443
rect 1685 477 1719 527
rect 1685 427 1719 443
rect 1777 477 1811 493
rect 1777 427 1811 443
rect 1869 477 1903 493
rect 523 307 535 341
rect 569 307 585 341
rect 703 307 719 341
rect 753 307 765 341
rect 983 307 995 341
rect 1029 307 1045 341
rect 1547 307 1593 341
rect 1627 307 1639 341
rect 1673 307 1689 341
rect 1731 307 1777 341
rect 1811 307 1823 341
rect 1857 307 1873 341
rect 489 289 523 307
rect 1547 255 1581 307
rect 1731 255 1765 307
rect 151 221 167 255
rect 201 221 213 255
rect 431 221 443 255
rect 477 221 493 255
rect 611 221 627 255
rect 661 221 673 255
rect 891 221 903 255
rect 937 221 953 255
rect 1259 221 1271 255
rect 1305 221 1321 255
rect 1531 221 1547 255
rect 1581 221 1597 255
rect 1715 221 1731 255
rect 1765 221 1781 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 17 247 67
rect 397 101 431 117
rect 397 17 431 67
rect 489 101 523 117
rect 489 51 523 67
rect 581 51 615 67
rect 673 101 707 117
rect 673 51 707 67
rect 765 101 799 117
rect 765 17 799 67
rect 1225 101 1259 117
rect 1225 17 1259 67
rect 1317 51 1351 67
rect 1501 51 1535 67
rect 1593 101 1627 117
rect 1593 51 1627 67
rect 1685 101 1719 117
rect 1685 17 1719 67
rect 1777 101 1811 117
rect 1777 51 1811 67
rect 1869 51 1903 67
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
rect 1995 -17 2024 17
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
rect 213 987 247 1003
rect 213 969 247 987
rect 489 987 523 1003
rect 489 969 523 987
rect 673 987 707 1003
rect 673 969 707 987
rect 857 987 891 1003
rect 857 969 891 987
rect 1133 987 1167 1003
rect 1133 969 1167 987
rect 1317 987 1351 1003
rect 1317 969 1351 987
rect 1593 987 1627 1003
rect 1593 969 1627 987
rect 1777 987 1811 1003
rect 1777 969 1811 987
rect 121 833 155 867
rect 397 833 431 867
rect 673 833 707 867
rect 765 833 799 867
rect 1225 833 1259 867
rect 581 747 615 781
rect 765 747 799 781
rect 1225 747 1259 781
rect 1685 747 1719 781
rect 213 645 247 663
rect 213 629 247 645
rect 489 645 523 663
rect 489 629 523 645
rect 673 645 707 663
rect 673 629 707 645
rect 857 645 891 663
rect 857 629 891 645
rect 1593 645 1627 663
rect 1593 629 1627 645
rect 1777 645 1811 663
rect 1777 629 1811 645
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
rect 121 443 155 459
rect 121 425 155 443
rect 489 443 523 459
rect 489 425 523 443
rect 581 443 615 459
rect 581 425 615 443
rect 673 443 707 459
rect 673 425 707 443
rect 857 443 891 459
rect 857 425 891 443
rect 1041 443 1075 459
rect 1041 425 1075 443
rect 1317 443 1351 459
rect 1317 425 1351 443
rect 1501 443 1535 459
rect 1501 425 1535 443
rect 1869 443 1903 459
rect 1869 425 1903 443
rect 489 307 523 341
rect 765 307 799 341
rect 949 307 983 341
rect 1593 307 1627 341
rect 1777 307 1811 341
rect 213 221 247 255
rect 397 221 431 255
rect 673 221 707 255
rect 857 221 891 255
rect 1225 221 1259 255
rect 121 101 155 119
rect 121 85 155 101
rect 581 101 615 119
rect 581 85 615 101
rect 1317 101 1351 119
rect 1317 85 1351 101
rect 1501 101 1535 119
rect 1501 85 1535 101
rect 1869 101 1903 119
rect 1869 85 1903 101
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
<< metal1 >>
rect 0 1105 2024 1136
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
rect 1995 1071 2024 1105
rect 0 1040 2024 1071
rect 198 960 204 1012
rect 256 960 262 1012
rect 474 1003 538 1009
rect 474 969 489 1003
rect 523 969 538 1003
rect 382 892 388 944
rect 440 892 446 944
rect 106 867 170 873
rect 106 833 121 867
rect 155 833 170 867
rect 106 740 170 833
rect 106 688 112 740
rect 164 688 170 740
rect 198 824 204 876
rect 256 824 262 876
rect 382 867 446 892
rect 382 833 397 867
rect 431 833 446 867
rect 382 827 446 833
rect 474 876 538 969
rect 658 960 664 1012
rect 716 960 722 1012
rect 750 960 756 1012
rect 808 960 814 1012
rect 198 663 262 824
rect 198 629 213 663
rect 247 629 262 663
rect 198 623 262 629
rect 474 824 480 876
rect 532 824 538 876
rect 474 663 538 824
rect 658 867 722 873
rect 658 833 673 867
rect 707 833 722 867
rect 658 808 722 833
rect 750 867 814 960
rect 750 833 765 867
rect 799 833 814 867
rect 750 827 814 833
rect 842 1003 906 1009
rect 842 969 857 1003
rect 891 969 906 1003
rect 842 876 906 969
rect 842 824 848 876
rect 900 824 906 876
rect 1118 1003 1182 1009
rect 1118 969 1133 1003
rect 1167 969 1182 1003
rect 566 781 630 787
rect 566 747 581 781
rect 615 747 630 781
rect 566 740 630 747
rect 566 688 572 740
rect 624 688 630 740
rect 658 756 664 808
rect 716 756 722 808
rect 474 629 489 663
rect 523 629 538 663
rect 474 623 538 629
rect 658 663 722 756
rect 658 629 673 663
rect 707 629 722 663
rect 658 623 722 629
rect 750 781 814 787
rect 750 747 765 781
rect 799 747 814 781
rect 750 672 814 747
rect 1118 740 1182 969
rect 1210 960 1216 1012
rect 1268 960 1274 1012
rect 1210 867 1274 960
rect 1210 833 1225 867
rect 1259 833 1274 867
rect 1210 827 1274 833
rect 1302 1003 1366 1009
rect 1302 969 1317 1003
rect 1351 969 1366 1003
rect 1302 808 1366 969
rect 750 620 756 672
rect 808 620 814 672
rect 842 688 848 740
rect 900 688 906 740
rect 1118 688 1124 740
rect 1176 688 1182 740
rect 1210 781 1274 787
rect 1210 747 1225 781
rect 1259 747 1274 781
rect 1302 756 1308 808
rect 1360 756 1366 808
rect 1578 1003 1642 1009
rect 1578 969 1593 1003
rect 1627 969 1642 1003
rect 842 663 906 688
rect 842 629 857 663
rect 891 629 906 663
rect 842 623 906 629
rect 1210 672 1274 747
rect 1210 620 1216 672
rect 1268 620 1274 672
rect 1578 663 1642 969
rect 1762 1003 1826 1009
rect 1762 969 1777 1003
rect 1811 969 1826 1003
rect 1762 944 1826 969
rect 1762 892 1768 944
rect 1820 892 1826 944
rect 1670 824 1676 876
rect 1728 824 1734 876
rect 1670 781 1734 824
rect 1670 747 1685 781
rect 1719 747 1734 781
rect 1670 741 1734 747
rect 1578 629 1593 663
rect 1627 629 1642 663
rect 1578 623 1642 629
rect 1762 663 1826 892
rect 1762 629 1777 663
rect 1811 629 1826 663
rect 1762 623 1826 629
rect 0 561 2024 592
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
rect 1995 527 2024 561
rect 0 496 2024 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 128 170 425
rect 474 416 480 468
rect 532 416 538 468
rect 566 459 630 465
rect 566 425 581 459
rect 615 425 630 459
rect 566 400 630 425
rect 198 348 204 400
rect 256 348 262 400
rect 198 255 262 348
rect 566 348 572 400
rect 624 348 630 400
rect 658 459 722 465
rect 658 425 673 459
rect 707 425 722 459
rect 658 400 722 425
rect 842 416 848 468
rect 900 416 906 468
rect 1026 459 1090 465
rect 1026 425 1041 459
rect 1075 425 1090 459
rect 658 348 664 400
rect 716 348 722 400
rect 1026 400 1090 425
rect 1026 348 1032 400
rect 1084 348 1090 400
rect 1302 459 1366 465
rect 1302 425 1317 459
rect 1351 425 1366 459
rect 474 341 538 347
rect 198 221 213 255
rect 247 221 262 255
rect 198 215 262 221
rect 382 280 388 332
rect 440 280 446 332
rect 382 255 446 280
rect 382 221 397 255
rect 431 221 446 255
rect 382 215 446 221
rect 474 307 489 341
rect 523 307 538 341
rect 474 264 538 307
rect 474 212 480 264
rect 532 212 538 264
rect 106 76 112 128
rect 164 76 170 128
rect 566 119 630 348
rect 750 341 814 347
rect 750 307 765 341
rect 799 307 814 341
rect 566 85 581 119
rect 615 85 630 119
rect 566 79 630 85
rect 658 255 722 261
rect 658 221 673 255
rect 707 221 722 255
rect 658 128 722 221
rect 658 76 664 128
rect 716 76 722 128
rect 750 128 814 307
rect 934 341 998 347
rect 934 332 949 341
rect 983 332 998 341
rect 934 280 940 332
rect 992 280 998 332
rect 1210 280 1216 332
rect 1268 280 1274 332
rect 750 76 756 128
rect 808 76 814 128
rect 842 255 906 261
rect 842 221 857 255
rect 891 221 906 255
rect 842 128 906 221
rect 1210 255 1274 280
rect 1210 221 1225 255
rect 1259 221 1274 255
rect 1210 215 1274 221
rect 842 76 848 128
rect 900 76 906 128
rect 1302 128 1366 425
rect 1302 76 1308 128
rect 1360 76 1366 128
rect 1486 459 1550 465
rect 1486 425 1501 459
rect 1535 425 1550 459
rect 1486 264 1550 425
rect 1854 459 1918 465
rect 1854 425 1869 459
rect 1903 425 1918 459
rect 1486 212 1492 264
rect 1544 212 1550 264
rect 1486 119 1550 212
rect 1486 85 1501 119
rect 1535 85 1550 119
rect 1486 79 1550 85
rect 1578 341 1642 347
rect 1578 307 1593 341
rect 1627 307 1642 341
rect 1578 128 1642 307
rect 1762 341 1826 347
rect 1762 307 1777 341
rect 1811 307 1826 341
rect 1762 196 1826 307
rect 1762 144 1768 196
rect 1820 144 1826 196
rect 1578 76 1584 128
rect 1636 76 1642 128
rect 1854 128 1918 425
rect 1854 76 1860 128
rect 1912 76 1918 128
rect 0 17 2024 48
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
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< via1 >>
rect 204 1003 256 1012
rect 204 969 213 1003
rect 213 969 247 1003
rect 247 969 256 1003
rect 204 960 256 969
rect 388 892 440 944
rect 112 688 164 740
rect 204 824 256 876
rect 664 1003 716 1012
rect 664 969 673 1003
rect 673 969 707 1003
rect 707 969 716 1003
rect 664 960 716 969
rect 756 960 808 1012
rect 480 824 532 876
rect 848 824 900 876
rect 572 688 624 740
rect 664 756 716 808
rect 1216 960 1268 1012
rect 756 620 808 672
rect 848 688 900 740
rect 1124 688 1176 740
rect 1308 756 1360 808
rect 1216 620 1268 672
rect 1768 892 1820 944
rect 1676 824 1728 876
rect 480 459 532 468
rect 480 425 489 459
rect 489 425 523 459
rect 523 425 532 459
rect 480 416 532 425
rect 204 348 256 400
rect 572 348 624 400
rect 848 459 900 468
rect 848 425 857 459
rect 857 425 891 459
rect 891 425 900 459
rect 848 416 900 425
rect 664 348 716 400
rect 1032 348 1084 400
rect 388 280 440 332
rect 480 212 532 264
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 664 76 716 128
rect 940 307 949 332
rect 949 307 983 332
rect 983 307 992 332
rect 940 280 992 307
rect 1216 280 1268 332
rect 756 76 808 128
rect 848 76 900 128
rect 1308 119 1360 128
rect 1308 85 1317 119
rect 1317 85 1351 119
rect 1351 85 1360 119
rect 1308 76 1360 85
rect 1492 212 1544 264
rect 1768 144 1820 196
rect 1584 76 1636 128
rect 1860 119 1912 128
rect 1860 85 1869 119
rect 1869 85 1903 119
rect 1903 85 1912 119
rect 1860 76 1912 85
<< metal2 >>
rect 198 960 204 1012
rect 256 1000 262 1012
rect 658 1000 664 1012
rect 256 972 664 1000
rect 256 960 262 972
rect 658 960 664 972
rect 716 960 722 1012
rect 750 960 756 1012
rect 808 1000 814 1012
rect 1210 1000 1216 1012
rect 808 972 1216 1000
rect 808 960 814 972
rect 1210 960 1216 972
rect 1268 1000 1274 1012
rect 1268 972 1900 1000
rect 1268 960 1274 972
rect 382 892 388 944
rect 440 932 446 944
rect 1762 932 1768 944
rect 440 904 1768 932
rect 440 892 446 904
rect 1762 892 1768 904
rect 1820 892 1826 944
rect 198 824 204 876
rect 256 864 262 876
rect 474 864 480 876
rect 256 836 480 864
rect 256 824 262 836
rect 474 824 480 836
rect 532 864 538 876
rect 842 864 848 876
rect 532 836 848 864
rect 532 824 538 836
rect 842 824 848 836
rect 900 864 906 876
rect 1670 864 1676 876
rect 900 836 1676 864
rect 900 824 906 836
rect 1670 824 1676 836
rect 1728 824 1734 876
rect 658 796 664 808
rect 32 768 664 796
rect 32 184 60 768
rect 658 756 664 768
rect 716 796 722 808
rect 1302 796 1308 808
rect 716 768 1308 796
rect 716 756 722 768
rect 1302 756 1308 768
rect 1360 756 1366 808
rect 106 688 112 740
rect 164 688 170 740
rect 566 688 572 740
rect 624 728 630 740
rect 842 728 848 740
rect 624 700 848 728
rect 624 688 630 700
rect 842 688 848 700
rect 900 728 906 740
rect 1118 728 1124 740
rect 900 700 1124 728
rect 900 688 906 700
rect 1118 688 1124 700
rect 1176 688 1182 740
rect 124 320 152 688
rect 750 620 756 672
rect 808 660 814 672
rect 1210 660 1216 672
rect 808 632 1216 660
rect 808 620 814 632
rect 1210 620 1216 632
rect 1268 660 1274 672
rect 1268 632 1348 660
rect 1268 620 1274 632
rect 474 416 480 468
rect 532 456 538 468
rect 842 456 848 468
rect 532 428 848 456
rect 532 416 538 428
rect 842 416 848 428
rect 900 416 906 468
rect 198 348 204 400
rect 256 388 262 400
rect 566 388 572 400
rect 256 360 572 388
rect 256 348 262 360
rect 566 348 572 360
rect 624 348 630 400
rect 658 348 664 400
rect 716 388 722 400
rect 1026 388 1032 400
rect 716 360 1032 388
rect 716 348 722 360
rect 1026 348 1032 360
rect 1084 348 1090 400
rect 382 320 388 332
rect 124 292 388 320
rect 382 280 388 292
rect 440 320 446 332
rect 934 320 940 332
rect 440 292 940 320
rect 440 280 446 292
rect 934 280 940 292
rect 992 320 998 332
rect 1210 320 1216 332
rect 992 292 1216 320
rect 992 280 998 292
rect 1210 280 1216 292
rect 1268 280 1274 332
rect 474 212 480 264
rect 532 252 538 264
rect 1320 252 1348 632
rect 532 224 1348 252
rect 532 212 538 224
rect 1486 212 1492 264
rect 1544 252 1550 264
rect 1872 252 1900 972
rect 1544 224 1900 252
rect 1544 212 1550 224
rect 1762 184 1768 196
rect 32 156 1768 184
rect 1762 144 1768 156
rect 1820 144 1826 196
rect 106 76 112 128
rect 164 116 170 128
rect 658 116 664 128
rect 164 88 664 116
rect 164 76 170 88
rect 658 76 664 88
rect 716 76 722 128
rect 750 76 756 128
rect 808 116 814 128
rect 842 116 848 128
rect 808 88 848 116
rect 808 76 814 88
rect 842 76 848 88
rect 900 116 906 128
rect 1302 116 1308 128
rect 900 88 1308 116
rect 900 76 906 88
rect 1302 76 1308 88
rect 1360 76 1366 128
rect 1578 76 1584 128
rect 1636 116 1642 128
rect 1854 116 1860 128
rect 1636 88 1860 116
rect 1636 76 1642 88
rect 1854 76 1860 88
rect 1912 76 1918 128
<< labels >>
rlabel viali 506 986 506 986 0 X
rlabel locali 397 221 477 255 0 CLK
port 1 nsew clock input
rlabel locali 489 307 569 341 0 D
port 2 nsew signal input
rlabel locali 121 51 155 67 0 Q
port 3 nsew signal output
rlabel locali 1593 969 1627 987 0 ERR
port 4 nsew signal output
rlabel metal1 0 496 2024 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 6 nsew power bidirectional abutment
rlabel metal1 0 -48 2024 48 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 0 1040 2024 1136 0 VGND
port 7 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 8 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2024 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_HVTP 349 544 571 838
string MASKHINTS_LVTN 0 885 295 1126 441 885 939 1126
string MASKHINTS_NSDM 0 885 2024 1126 0 -38 2024 203
string MASKHINTS_PSDM 0 271 2024 817
<< end >>
