magic
tech sky130A
magscale 1 2
timestamp 1797573377
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 261
<< scnmos >>
rect 169 47 199 131
rect 261 47 291 131
rect 353 47 383 131
<< scpmos >>
rect 169 413 199 497
rect 261 413 291 497
rect 353 413 383 497
<< ndiff >>
rect 109 101 169 131
rect 109 67 121 101
rect 155 67 169 101
rect 109 47 169 67
rect 199 101 261 131
rect 199 67 213 101
rect 247 67 261 101
rect 199 47 261 67
rect 291 101 353 131
rect 291 67 305 101
rect 339 67 353 101
rect 291 47 353 67
rect 383 101 443 131
rect 383 67 397 101
rect 431 67 443 101
rect 383 47 443 67
<< pdiff >>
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
<< ndiffc >>
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 397 67 431 101
<< pdiffc >>
rect 121 443 155 477
rect 213 443 247 477
rect 305 443 339 477
rect 397 443 431 477
<< poly >>
rect 169 497 199 523
rect 261 497 291 523
rect 353 497 383 523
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
rect 169 131 199 205
rect 261 131 291 291
rect 353 271 383 413
rect 341 255 395 271
rect 341 221 351 255
rect 385 221 395 255
rect 341 205 395 221
rect 353 131 383 205
rect 169 21 199 47
rect 261 21 291 47
rect 353 21 383 47
<< polycont >>
rect 259 307 293 341
rect 167 221 201 255
rect 351 221 385 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 121 477 155 493
rect 213 477 247 493
rect 213 427 247 443
rect 305 477 339 527
rect 305 427 339 443
rect 397 477 431 493
rect 247 307 259 341
rect 293 307 309 341
rect 151 221 167 255
rect 201 221 213 255
rect 339 221 351 255
rect 385 221 401 255
rect 121 51 155 67
rect 213 101 247 117
rect 213 51 247 67
rect 305 101 339 117
rect 305 17 339 67
rect 397 51 431 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 121 443 155 459
rect 121 425 155 443
rect 397 443 431 459
rect 397 425 431 443
rect 213 307 247 341
rect 213 221 247 255
rect 305 221 339 255
rect 121 101 155 119
rect 121 85 155 101
rect 397 101 431 119
rect 397 85 431 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 106 459 170 465
rect 106 425 121 459
rect 155 425 170 459
rect 106 128 170 425
rect 382 459 446 465
rect 382 425 397 459
rect 431 425 446 459
rect 198 341 262 347
rect 198 307 213 341
rect 247 307 262 341
rect 198 255 262 307
rect 198 221 213 255
rect 247 221 262 255
rect 198 215 262 221
rect 290 255 354 261
rect 290 221 305 255
rect 339 221 354 255
rect 106 76 112 128
rect 164 76 170 128
rect 290 128 354 221
rect 290 76 296 128
rect 348 76 354 128
rect 382 119 446 425
rect 382 85 397 119
rect 431 85 446 119
rect 382 79 446 85
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< via1 >>
rect 112 119 164 128
rect 112 85 121 119
rect 121 85 155 119
rect 155 85 164 119
rect 112 76 164 85
rect 296 76 348 128
<< metal2 >>
rect 106 76 112 128
rect 164 116 170 128
rect 290 116 296 128
rect 164 88 296 116
rect 164 76 170 88
rect 290 76 296 88
rect 348 76 354 128
<< labels >>
rlabel locali 167 221 247 255 0 A
port 1 nsew signal input
rlabel locali 397 51 431 67 0 X
port 2 nsew signal output
rlabel metal1 0 496 552 592 0 VPWR
port 3 nsew power bidirectional abutment
rlabel nwell 20 504 40 524 0 VPB
port 4 nsew power bidirectional abutment
rlabel metal1 0 -48 552 48 0 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell 20 20 40 40 0 VNB
port 6 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
<< end >>
