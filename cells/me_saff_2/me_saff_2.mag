magic
tech sky130A
magscale 1 2
timestamp 1797574681
<< checkpaint >>
rect -1260 2087 2364 2396
rect -1298 -999 2402 2087
rect -1260 -1308 2364 -999
<< nwell >>
rect -38 261 1142 827
<< pwell >>
rect 0 827 1104 1088
rect 0 0 1104 261
<< scnmos >>
rect 169 931 199 1041
rect 261 931 291 1041
rect 353 931 383 1041
rect 445 931 475 1041
rect 537 931 567 1041
rect 629 931 659 1041
rect 721 931 751 1041
rect 813 931 843 1041
rect 905 931 935 1041
<< scpmos >>
rect 169 591 199 699
rect 261 591 291 699
rect 353 591 383 699
rect 445 591 475 699
rect 537 591 567 699
rect 629 591 659 699
rect 721 591 751 699
rect 813 591 843 699
rect 905 591 935 699
rect 169 413 199 497
rect 261 413 291 497
rect 353 413 383 497
rect 721 413 751 497
<< nmoslvt >>
rect 169 47 199 151
rect 261 47 291 151
rect 353 47 383 151
rect 629 47 659 151
rect 721 47 751 151
rect 813 47 843 151
rect 905 47 935 151
<< ndiff >>
rect 109 1021 169 1041
rect 109 987 121 1021
rect 155 987 169 1021
rect 109 931 169 987
rect 199 1021 261 1041
rect 199 987 213 1021
rect 247 987 261 1021
rect 199 931 261 987
rect 291 1021 353 1041
rect 291 987 305 1021
rect 339 987 353 1021
rect 291 931 353 987
rect 383 1021 445 1041
rect 383 987 397 1021
rect 431 987 445 1021
rect 383 931 445 987
rect 475 1021 537 1041
rect 475 987 489 1021
rect 523 987 537 1021
rect 475 931 537 987
rect 567 1021 629 1041
rect 567 987 581 1021
rect 615 987 629 1021
rect 567 931 629 987
rect 659 1021 721 1041
rect 659 987 673 1021
rect 707 987 721 1021
rect 659 931 721 987
rect 751 1021 813 1041
rect 751 987 765 1021
rect 799 987 813 1021
rect 751 931 813 987
rect 843 1021 905 1041
rect 843 987 857 1021
rect 891 987 905 1021
rect 843 931 905 987
rect 935 1021 995 1041
rect 935 987 949 1021
rect 983 987 995 1021
rect 935 931 995 987
rect 109 101 169 151
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 151
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 353 151
rect 291 67 305 101
rect 339 67 353 101
rect 291 47 353 67
rect 383 101 443 151
rect 383 67 397 101
rect 431 67 443 101
rect 383 47 443 67
rect 569 101 629 151
rect 569 67 581 101
rect 615 67 629 101
rect 569 47 629 67
rect 659 101 721 151
rect 659 67 673 101
rect 707 67 721 101
rect 659 47 721 67
rect 751 101 813 151
rect 751 67 765 101
rect 799 67 813 101
rect 751 47 813 67
rect 843 101 905 151
rect 843 67 857 101
rect 891 67 905 101
rect 843 47 905 67
rect 935 101 995 151
rect 935 67 949 101
rect 983 67 995 101
rect 935 47 995 67
<< pdiff >>
rect 109 645 169 699
rect 109 611 121 645
rect 155 611 169 645
rect 109 591 169 611
rect 199 645 261 699
rect 199 611 213 645
rect 247 611 261 645
rect 199 591 261 611
rect 291 645 353 699
rect 291 611 305 645
rect 339 611 353 645
rect 291 591 353 611
rect 383 645 445 699
rect 383 611 397 645
rect 431 611 445 645
rect 383 591 445 611
rect 475 645 537 699
rect 475 611 489 645
rect 523 611 537 645
rect 475 591 537 611
rect 567 645 629 699
rect 567 611 581 645
rect 615 611 629 645
rect 567 591 629 611
rect 659 645 721 699
rect 659 611 673 645
rect 707 611 721 645
rect 659 591 721 611
rect 751 645 813 699
rect 751 611 765 645
rect 799 611 813 645
rect 751 591 813 611
rect 843 645 905 699
rect 843 611 857 645
rect 891 611 905 645
rect 843 591 905 611
rect 935 645 995 699
rect 935 611 949 645
rect 983 611 995 645
rect 935 591 995 611
rect 109 477 169 497
rect 109 443 121 477
rect 155 443 169 477
rect 109 413 169 443
rect 199 477 261 497
rect 199 443 213 477
rect 247 443 261 477
rect 199 413 261 443
rect 291 477 353 497
rect 291 443 305 477
rect 339 443 353 477
rect 291 413 353 443
rect 383 477 443 497
rect 383 443 397 477
rect 431 443 443 477
rect 383 413 443 443
rect 661 477 721 497
rect 661 443 673 477
rect 707 443 721 477
rect 661 413 721 443
rect 751 477 811 497
rect 751 443 765 477
rect 799 443 811 477
rect 751 413 811 443
<< ndiffc >>
rect 121 987 155 1021
rect 213 987 247 1021
rect 305 987 339 1021
rect 397 987 431 1021
rect 489 987 523 1021
rect 581 987 615 1021
rect 673 987 707 1021
rect 765 987 799 1021
rect 857 987 891 1021
rect 949 987 983 1021
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 397 67 431 101
rect 581 67 615 101
rect 673 67 707 101
rect 765 67 799 101
rect 857 67 891 101
rect 949 67 983 101
<< pdiffc >>
rect 121 611 155 645
rect 213 611 247 645
rect 305 611 339 645
rect 397 611 431 645
rect 489 611 523 645
rect 581 611 615 645
rect 673 611 707 645
rect 765 611 799 645
rect 857 611 891 645
rect 949 611 983 645
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 397 443 431 477
rect 673 443 707 477
rect 765 443 799 477
<< poly >>
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 353 1041 383 1067
rect 445 1041 475 1067
rect 537 1041 567 1067
rect 629 1041 659 1067
rect 721 1041 751 1067
rect 813 1041 843 1067
rect 905 1041 935 1067
rect 169 883 199 931
rect 157 867 211 883
rect 157 833 167 867
rect 201 833 211 867
rect 157 817 211 833
rect 169 699 199 817
rect 261 797 291 931
rect 353 883 383 931
rect 341 867 395 883
rect 341 833 351 867
rect 385 833 395 867
rect 341 817 395 833
rect 249 781 303 797
rect 249 747 259 781
rect 293 747 303 781
rect 249 731 303 747
rect 261 699 291 731
rect 353 699 383 817
rect 445 797 475 931
rect 537 883 567 931
rect 525 867 579 883
rect 525 833 535 867
rect 569 833 579 867
rect 525 817 579 833
rect 433 781 487 797
rect 433 747 443 781
rect 477 747 487 781
rect 433 731 487 747
rect 445 699 475 731
rect 537 699 567 817
rect 629 797 659 931
rect 721 883 751 931
rect 709 867 763 883
rect 709 833 719 867
rect 753 833 763 867
rect 709 817 763 833
rect 617 781 671 797
rect 617 747 627 781
rect 661 747 671 781
rect 617 731 671 747
rect 629 699 659 731
rect 721 699 751 817
rect 813 797 843 931
rect 905 883 935 931
rect 893 867 947 883
rect 893 833 903 867
rect 937 833 947 867
rect 893 817 947 833
rect 801 781 855 797
rect 801 747 811 781
rect 845 747 855 781
rect 801 731 855 747
rect 813 699 843 731
rect 905 699 935 817
rect 169 565 199 591
rect 261 565 291 591
rect 353 565 383 591
rect 445 565 475 591
rect 537 565 567 591
rect 629 565 659 591
rect 721 565 751 591
rect 813 565 843 591
rect 905 565 935 591
rect 169 497 199 523
rect 261 497 291 523
rect 353 497 383 523
rect 721 497 751 523
rect 169 357 199 413
rect 157 341 211 357
rect 157 307 167 341
rect 201 307 211 341
rect 157 291 211 307
rect 169 151 199 291
rect 261 271 291 413
rect 353 357 383 413
rect 341 341 395 357
rect 341 307 351 341
rect 385 307 395 341
rect 341 291 395 307
rect 617 341 671 357
rect 617 307 627 341
rect 661 307 671 341
rect 617 291 671 307
rect 249 255 303 271
rect 249 221 259 255
rect 293 221 303 255
rect 249 205 303 221
rect 261 151 291 205
rect 353 151 383 291
rect 629 151 659 291
rect 721 271 751 413
rect 801 341 855 357
rect 801 307 811 341
rect 845 307 855 341
rect 801 291 855 307
rect 709 255 763 271
rect 709 221 719 255
rect 753 221 763 255
rect 709 205 763 221
rect 721 151 751 205
rect 813 151 843 291
rect 893 255 947 271
rect 893 221 903 255
rect 937 221 947 255
rect 893 205 947 221
rect 905 151 935 205
rect 169 21 199 47
rect 261 21 291 47
rect 353 21 383 47
rect 629 21 659 47
rect 721 21 751 47
rect 813 21 843 47
rect 905 21 935 47
<< polycont >>
rect 167 833 201 867
rect 351 833 385 867
rect 259 747 293 781
rect 535 833 569 867
rect 443 747 477 781
rect 719 833 753 867
rect 627 747 661 781
rect 903 833 937 867
rect 811 747 845 781
rect 167 307 201 341
rect 351 307 385 341
rect 627 307 661 341
rect 259 221 293 255
rect 811 307 845 341
rect 719 221 753 255
rect 903 221 937 255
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
rect 1075 1071 1104 1105
rect 121 1021 155 1071
rect 121 971 155 987
rect 213 1021 247 1037
rect 213 971 247 987
rect 305 1021 339 1037
rect 397 1021 431 1037
rect 397 971 431 987
rect 489 1021 523 1071
rect 489 971 523 987
rect 581 1021 615 1037
rect 581 971 615 987
rect 673 1021 707 1037
rect 765 1021 799 1037
rect 765 971 799 987
rect 857 1021 891 1071
rect 857 971 891 987
rect 949 1021 983 1037
rect 155 833 167 867
rect 201 833 217 867
rect 259 833 305 867
rect 339 833 351 867
rect 385 833 401 867
rect 523 833 535 867
rect 569 833 585 867
rect 627 833 719 867
rect 753 833 769 867
rect 891 833 903 867
rect 937 833 953 867
rect 259 781 293 833
rect 627 781 661 833
rect 213 747 259 781
rect 293 747 309 781
rect 427 747 443 781
rect 477 747 489 781
rect 615 747 627 781
rect 661 747 677 781
rect 799 747 811 781
rect 845 747 861 781
rect 121 645 155 661
rect 121 561 155 611
rect 213 595 247 611
rect 305 645 339 661
rect 305 561 339 611
rect 397 595 431 611
rect 489 645 523 661
rect 489 561 523 611
rect 581 595 615 611
rect 673 645 707 661
rect 673 561 707 611
rect 765 595 799 611
rect 857 645 891 661
rect 857 561 891 611
rect 949 595 983 611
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
rect 1075 527 1104 561
rect 121 477 155 527
rect 121 427 155 443
rect 213 477 247 493
rect 305 477 339 527
rect 305 427 339 443
rect 397 477 431 493
rect 673 477 707 493
rect 765 477 799 527
rect 765 427 799 443
rect 151 307 167 341
rect 201 307 213 341
rect 339 307 351 341
rect 385 307 401 341
rect 615 307 627 341
rect 661 307 677 341
rect 795 307 811 341
rect 845 307 861 341
rect 581 289 615 307
rect 811 255 845 307
rect 243 221 259 255
rect 293 221 305 255
rect 703 221 719 255
rect 753 221 765 255
rect 799 221 845 255
rect 887 221 903 255
rect 937 221 949 255
rect 121 51 155 67
rect 213 101 247 153
rect 213 51 247 67
rect 305 51 339 67
rect 397 51 431 67
rect 581 51 615 67
rect 673 51 707 67
rect 765 101 799 117
rect 765 17 799 67
rect 857 51 891 67
rect 949 51 983 67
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
rect 1075 -17 1104 17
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
rect 305 987 339 1003
rect 305 969 339 987
rect 673 987 707 1003
rect 673 969 707 987
rect 949 987 983 1003
rect 949 969 983 987
rect 121 833 155 867
rect 305 833 339 867
rect 489 833 523 867
rect 857 833 891 867
rect 489 747 523 781
rect 581 747 615 781
rect 765 747 799 781
rect 213 645 247 663
rect 213 629 247 645
rect 397 645 431 663
rect 397 629 431 645
rect 581 645 615 663
rect 581 629 615 645
rect 765 645 799 663
rect 765 629 799 645
rect 949 645 983 663
rect 949 629 983 645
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
rect 213 443 247 459
rect 213 425 247 443
rect 397 443 431 459
rect 397 425 431 443
rect 673 443 707 459
rect 673 425 707 443
rect 213 307 247 341
rect 305 307 339 341
rect 581 307 615 341
rect 305 221 339 255
rect 765 221 799 255
rect 949 221 983 255
rect 213 153 247 187
rect 121 101 155 119
rect 121 85 155 101
rect 305 101 339 119
rect 305 85 339 101
rect 397 101 431 119
rect 397 85 431 101
rect 581 101 615 119
rect 581 85 615 101
rect 673 101 707 119
rect 673 85 707 101
rect 857 101 891 119
rect 857 85 891 101
rect 949 101 983 119
rect 949 85 983 101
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
<< metal1 >>
rect 0 1105 1104 1136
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
rect 1075 1071 1104 1105
rect 0 1040 1104 1071
rect 198 960 204 1012
rect 256 960 262 1012
rect 290 960 296 1012
rect 348 960 354 1012
rect 382 960 388 1012
rect 440 960 446 1012
rect 106 867 170 873
rect 106 833 121 867
rect 155 833 170 867
rect 106 672 170 833
rect 106 620 112 672
rect 164 620 170 672
rect 198 663 262 960
rect 290 824 296 876
rect 348 824 354 876
rect 198 629 213 663
rect 247 629 262 663
rect 198 623 262 629
rect 382 663 446 960
rect 474 960 480 1012
rect 532 960 538 1012
rect 474 867 538 960
rect 658 1003 722 1009
rect 658 969 673 1003
rect 707 969 722 1003
rect 474 833 489 867
rect 523 833 538 867
rect 474 827 538 833
rect 566 892 572 944
rect 624 892 630 944
rect 382 629 397 663
rect 431 629 446 663
rect 382 623 446 629
rect 474 781 538 787
rect 474 747 489 781
rect 523 747 538 781
rect 474 672 538 747
rect 566 781 630 892
rect 566 747 581 781
rect 615 747 630 781
rect 566 741 630 747
rect 658 672 722 969
rect 750 960 756 1012
rect 808 960 814 1012
rect 750 781 814 960
rect 934 960 940 1012
rect 992 960 998 1012
rect 842 824 848 876
rect 900 824 906 876
rect 750 747 765 781
rect 799 747 814 781
rect 750 741 814 747
rect 474 620 480 672
rect 532 620 538 672
rect 566 620 572 672
rect 624 620 630 672
rect 658 620 664 672
rect 716 620 722 672
rect 750 620 756 672
rect 808 620 814 672
rect 934 663 998 960
rect 934 629 949 663
rect 983 629 998 663
rect 934 623 998 629
rect 0 561 1104 592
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
rect 1075 527 1104 561
rect 0 496 1104 527
rect 106 416 112 468
rect 164 416 170 468
rect 198 416 204 468
rect 256 416 262 468
rect 290 416 296 468
rect 348 416 354 468
rect 106 119 170 416
rect 198 341 262 347
rect 198 332 213 341
rect 247 332 262 341
rect 198 280 204 332
rect 256 280 262 332
rect 290 341 354 416
rect 290 307 305 341
rect 339 307 354 341
rect 290 301 354 307
rect 382 459 446 465
rect 382 425 397 459
rect 431 425 446 459
rect 382 332 446 425
rect 658 459 722 465
rect 658 425 673 459
rect 707 425 722 459
rect 382 280 388 332
rect 440 280 446 332
rect 566 348 572 400
rect 624 348 630 400
rect 566 341 630 348
rect 566 307 581 341
rect 615 307 630 341
rect 566 301 630 307
rect 658 332 722 425
rect 658 280 664 332
rect 716 280 722 332
rect 290 212 296 264
rect 348 212 354 264
rect 198 144 204 196
rect 256 144 262 196
rect 106 85 121 119
rect 155 85 170 119
rect 106 79 170 85
rect 290 76 296 128
rect 348 76 354 128
rect 382 119 446 280
rect 750 212 756 264
rect 808 212 814 264
rect 934 212 940 264
rect 992 212 998 264
rect 382 85 397 119
rect 431 85 446 119
rect 382 79 446 85
rect 566 144 572 196
rect 624 144 630 196
rect 566 119 630 144
rect 566 85 581 119
rect 615 85 630 119
rect 566 79 630 85
rect 658 144 664 196
rect 716 144 722 196
rect 658 119 722 144
rect 658 85 673 119
rect 707 85 722 119
rect 658 79 722 85
rect 842 144 848 196
rect 900 144 906 196
rect 842 119 906 144
rect 842 85 857 119
rect 891 85 906 119
rect 842 79 906 85
rect 934 76 940 128
rect 992 76 998 128
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< via1 >>
rect 204 960 256 1012
rect 296 1003 348 1012
rect 296 969 305 1003
rect 305 969 339 1003
rect 339 969 348 1003
rect 296 960 348 969
rect 388 960 440 1012
rect 112 620 164 672
rect 296 867 348 876
rect 296 833 305 867
rect 305 833 339 867
rect 339 833 348 867
rect 296 824 348 833
rect 480 960 532 1012
rect 572 892 624 944
rect 756 960 808 1012
rect 940 1003 992 1012
rect 940 969 949 1003
rect 949 969 983 1003
rect 983 969 992 1003
rect 940 960 992 969
rect 848 867 900 876
rect 848 833 857 867
rect 857 833 891 867
rect 891 833 900 867
rect 848 824 900 833
rect 480 620 532 672
rect 572 663 624 672
rect 572 629 581 663
rect 581 629 615 663
rect 615 629 624 663
rect 572 620 624 629
rect 664 620 716 672
rect 756 663 808 672
rect 756 629 765 663
rect 765 629 799 663
rect 799 629 808 663
rect 756 620 808 629
rect 112 416 164 468
rect 204 459 256 468
rect 204 425 213 459
rect 213 425 247 459
rect 247 425 256 459
rect 204 416 256 425
rect 296 416 348 468
rect 204 307 213 332
rect 213 307 247 332
rect 247 307 256 332
rect 204 280 256 307
rect 388 280 440 332
rect 572 348 624 400
rect 664 280 716 332
rect 296 255 348 264
rect 296 221 305 255
rect 305 221 339 255
rect 339 221 348 255
rect 296 212 348 221
rect 204 187 256 196
rect 204 153 213 187
rect 213 153 247 187
rect 247 153 256 187
rect 204 144 256 153
rect 296 119 348 128
rect 296 85 305 119
rect 305 85 339 119
rect 339 85 348 119
rect 296 76 348 85
rect 756 255 808 264
rect 756 221 765 255
rect 765 221 799 255
rect 799 221 808 255
rect 756 212 808 221
rect 940 255 992 264
rect 940 221 949 255
rect 949 221 983 255
rect 983 221 992 255
rect 940 212 992 221
rect 572 144 624 196
rect 664 144 716 196
rect 848 144 900 196
rect 940 119 992 128
rect 940 85 949 119
rect 949 85 983 119
rect 983 85 992 119
rect 940 76 992 85
<< metal2 >>
rect 198 960 204 1012
rect 256 1000 262 1012
rect 290 1000 296 1012
rect 256 972 296 1000
rect 256 960 262 972
rect 290 960 296 972
rect 348 1000 354 1012
rect 382 1000 388 1012
rect 348 972 388 1000
rect 348 960 354 972
rect 382 960 388 972
rect 440 1000 446 1012
rect 474 1000 480 1012
rect 440 972 480 1000
rect 440 960 446 972
rect 474 960 480 972
rect 532 1000 538 1012
rect 750 1000 756 1012
rect 532 972 756 1000
rect 532 960 538 972
rect 750 960 756 972
rect 808 960 814 1012
rect 934 960 940 1012
rect 992 1000 998 1012
rect 992 972 1072 1000
rect 992 960 998 972
rect 566 892 572 944
rect 624 932 630 944
rect 624 904 980 932
rect 624 892 630 904
rect 290 864 296 876
rect 32 836 296 864
rect 32 456 60 836
rect 290 824 296 836
rect 348 824 354 876
rect 842 824 848 876
rect 900 824 906 876
rect 106 620 112 672
rect 164 660 170 672
rect 474 660 480 672
rect 164 632 480 660
rect 164 620 170 632
rect 474 620 480 632
rect 532 660 538 672
rect 566 660 572 672
rect 532 632 572 660
rect 532 620 538 632
rect 566 620 572 632
rect 624 660 630 672
rect 658 660 664 672
rect 624 632 664 660
rect 624 620 630 632
rect 658 620 664 632
rect 716 660 722 672
rect 750 660 756 672
rect 716 632 756 660
rect 716 620 722 632
rect 750 620 756 632
rect 808 620 814 672
rect 106 456 112 468
rect 32 428 112 456
rect 106 416 112 428
rect 164 456 170 468
rect 198 456 204 468
rect 164 428 204 456
rect 164 416 170 428
rect 198 416 204 428
rect 256 456 262 468
rect 290 456 296 468
rect 256 428 296 456
rect 256 416 262 428
rect 290 416 296 428
rect 348 416 354 468
rect 566 348 572 400
rect 624 388 630 400
rect 860 388 888 824
rect 624 360 888 388
rect 624 348 630 360
rect 198 280 204 332
rect 256 320 262 332
rect 382 320 388 332
rect 256 292 388 320
rect 256 280 262 292
rect 382 280 388 292
rect 440 320 446 332
rect 658 320 664 332
rect 440 292 664 320
rect 440 280 446 292
rect 658 280 664 292
rect 716 320 722 332
rect 952 320 980 904
rect 716 292 980 320
rect 716 280 722 292
rect 290 212 296 264
rect 348 252 354 264
rect 750 252 756 264
rect 348 224 756 252
rect 348 212 354 224
rect 750 212 756 224
rect 808 212 814 264
rect 934 212 940 264
rect 992 252 998 264
rect 1044 252 1072 972
rect 992 224 1072 252
rect 992 212 998 224
rect 198 144 204 196
rect 256 184 262 196
rect 566 184 572 196
rect 256 156 572 184
rect 256 144 262 156
rect 566 144 572 156
rect 624 144 630 196
rect 658 144 664 196
rect 716 184 722 196
rect 842 184 848 196
rect 716 156 848 184
rect 716 144 722 156
rect 842 144 848 156
rect 900 144 906 196
rect 290 76 296 128
rect 348 116 354 128
rect 934 116 940 128
rect 348 88 940 116
rect 348 76 354 88
rect 934 76 940 88
rect 992 76 998 128
<< labels >>
rlabel viali 138 102 138 102 0 SN
rlabel viali 414 102 414 102 0 RN
rlabel viali 966 986 966 986 0 DN
rlabel locali 719 221 799 255 0 CLK
port 1 nsew clock input
rlabel locali 581 307 661 341 0 D
port 2 nsew signal input
rlabel locali 305 969 339 987 0 Q
port 3 nsew signal output
rlabel locali 673 969 707 987 0 Q_N
port 4 nsew signal output
rlabel metal1 0 496 1104 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 6 nsew power bidirectional abutment
rlabel metal1 0 -48 1104 48 0 VGND
port 7 nsew ground bidirectional abutment
rlabel metal1 0 1040 1104 1136 0 VGND
port 7 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 8 nsew ground bidirectional abutment
rlabel pwell 20 1048 40 1068 0 VNB
port 8 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string LEFclass CORE
string LEFsite meterflop_dh
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 -38 1104 203
string MASKHINTS_NSDM 0 885 1104 1126 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 817
<< end >>
