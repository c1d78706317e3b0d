v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist twin_rf"
template="name=x1"
spice_sym_def="* twin_rf: subckt rendered from latchmargin/cells/twin_rf.spice.j2"
}
V {}
S {}
E {}
B 4 -80 -860 80 860 {}
L 4 -100 -840 -80 -840 {}
T {PC} -75 -846 0 0 0.2 0.2 {}
B 5 -102.5 -842.5 -97.5 -837.5 {name=PC dir=in}
L 4 -100 -820 -80 -820 {}
T {TA2B} -75 -826 0 0 0.2 0.2 {}
B 5 -102.5 -822.5 -97.5 -817.5 {name=TA2B dir=in}
L 4 -100 -800 -80 -800 {}
T {TB2A} -75 -806 0 0 0.2 0.2 {}
B 5 -102.5 -802.5 -97.5 -797.5 {name=TB2A dir=in}
L 4 -100 -780 -80 -780 {}
T {RWL_A0} -75 -786 0 0 0.2 0.2 {}
B 5 -102.5 -782.5 -97.5 -777.5 {name=RWL_A0 dir=in}
L 4 -100 -760 -80 -760 {}
T {RWL_A1} -75 -766 0 0 0.2 0.2 {}
B 5 -102.5 -762.5 -97.5 -757.5 {name=RWL_A1 dir=in}
L 4 -100 -740 -80 -740 {}
T {RWL_A2} -75 -746 0 0 0.2 0.2 {}
B 5 -102.5 -742.5 -97.5 -737.5 {name=RWL_A2 dir=in}
L 4 -100 -720 -80 -720 {}
T {RWL_A3} -75 -726 0 0 0.2 0.2 {}
B 5 -102.5 -722.5 -97.5 -717.5 {name=RWL_A3 dir=in}
L 4 -100 -700 -80 -700 {}
T {RWL_A4} -75 -706 0 0 0.2 0.2 {}
B 5 -102.5 -702.5 -97.5 -697.5 {name=RWL_A4 dir=in}
L 4 -100 -680 -80 -680 {}
T {RWL_A5} -75 -686 0 0 0.2 0.2 {}
B 5 -102.5 -682.5 -97.5 -677.5 {name=RWL_A5 dir=in}
L 4 -100 -660 -80 -660 {}
T {RWL_A6} -75 -666 0 0 0.2 0.2 {}
B 5 -102.5 -662.5 -97.5 -657.5 {name=RWL_A6 dir=in}
L 4 -100 -640 -80 -640 {}
T {RWL_A7} -75 -646 0 0 0.2 0.2 {}
B 5 -102.5 -642.5 -97.5 -637.5 {name=RWL_A7 dir=in}
L 4 -100 -620 -80 -620 {}
T {RWL_A8} -75 -626 0 0 0.2 0.2 {}
B 5 -102.5 -622.5 -97.5 -617.5 {name=RWL_A8 dir=in}
L 4 -100 -600 -80 -600 {}
T {RWL_A9} -75 -606 0 0 0.2 0.2 {}
B 5 -102.5 -602.5 -97.5 -597.5 {name=RWL_A9 dir=in}
L 4 -100 -580 -80 -580 {}
T {RWL_A10} -75 -586 0 0 0.2 0.2 {}
B 5 -102.5 -582.5 -97.5 -577.5 {name=RWL_A10 dir=in}
L 4 -100 -560 -80 -560 {}
T {RWL_A11} -75 -566 0 0 0.2 0.2 {}
B 5 -102.5 -562.5 -97.5 -557.5 {name=RWL_A11 dir=in}
L 4 -100 -540 -80 -540 {}
T {RWL_A12} -75 -546 0 0 0.2 0.2 {}
B 5 -102.5 -542.5 -97.5 -537.5 {name=RWL_A12 dir=in}
L 4 -100 -520 -80 -520 {}
T {RWL_A13} -75 -526 0 0 0.2 0.2 {}
B 5 -102.5 -522.5 -97.5 -517.5 {name=RWL_A13 dir=in}
L 4 -100 -500 -80 -500 {}
T {RWL_A14} -75 -506 0 0 0.2 0.2 {}
B 5 -102.5 -502.5 -97.5 -497.5 {name=RWL_A14 dir=in}
L 4 -100 -480 -80 -480 {}
T {RWL_A15} -75 -486 0 0 0.2 0.2 {}
B 5 -102.5 -482.5 -97.5 -477.5 {name=RWL_A15 dir=in}
L 4 -100 -460 -80 -460 {}
T {RWL_B0} -75 -466 0 0 0.2 0.2 {}
B 5 -102.5 -462.5 -97.5 -457.5 {name=RWL_B0 dir=in}
L 4 -100 -440 -80 -440 {}
T {RWL_B1} -75 -446 0 0 0.2 0.2 {}
B 5 -102.5 -442.5 -97.5 -437.5 {name=RWL_B1 dir=in}
L 4 -100 -420 -80 -420 {}
T {RWL_B2} -75 -426 0 0 0.2 0.2 {}
B 5 -102.5 -422.5 -97.5 -417.5 {name=RWL_B2 dir=in}
L 4 -100 -400 -80 -400 {}
T {RWL_B3} -75 -406 0 0 0.2 0.2 {}
B 5 -102.5 -402.5 -97.5 -397.5 {name=RWL_B3 dir=in}
L 4 -100 -380 -80 -380 {}
T {RWL_B4} -75 -386 0 0 0.2 0.2 {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=RWL_B4 dir=in}
L 4 -100 -360 -80 -360 {}
T {RWL_B5} -75 -366 0 0 0.2 0.2 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=RWL_B5 dir=in}
L 4 -100 -340 -80 -340 {}
T {RWL_B6} -75 -346 0 0 0.2 0.2 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=RWL_B6 dir=in}
L 4 -100 -320 -80 -320 {}
T {RWL_B7} -75 -326 0 0 0.2 0.2 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=RWL_B7 dir=in}
L 4 -100 -300 -80 -300 {}
T {RWL_B8} -75 -306 0 0 0.2 0.2 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=RWL_B8 dir=in}
L 4 -100 -280 -80 -280 {}
T {RWL_B9} -75 -286 0 0 0.2 0.2 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=RWL_B9 dir=in}
L 4 -100 -260 -80 -260 {}
T {RWL_B10} -75 -266 0 0 0.2 0.2 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=RWL_B10 dir=in}
L 4 -100 -240 -80 -240 {}
T {RWL_B11} -75 -246 0 0 0.2 0.2 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=RWL_B11 dir=in}
L 4 -100 -220 -80 -220 {}
T {RWL_B12} -75 -226 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=RWL_B12 dir=in}
L 4 -100 -200 -80 -200 {}
T {RWL_B13} -75 -206 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=RWL_B13 dir=in}
L 4 -100 -180 -80 -180 {}
T {RWL_B14} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=RWL_B14 dir=in}
L 4 -100 -160 -80 -160 {}
T {RWL_B15} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=RWL_B15 dir=in}
L 4 -100 -140 -80 -140 {}
T {WWL_A0} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=WWL_A0 dir=in}
L 4 -100 -120 -80 -120 {}
T {WWL_A1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=WWL_A1 dir=in}
L 4 -100 -100 -80 -100 {}
T {WWL_A2} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WWL_A2 dir=in}
L 4 -100 -80 -80 -80 {}
T {WWL_A3} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=WWL_A3 dir=in}
L 4 -100 -60 -80 -60 {}
T {WWL_A4} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WWL_A4 dir=in}
L 4 -100 -40 -80 -40 {}
T {WWL_A5} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WWL_A5 dir=in}
L 4 -100 -20 -80 -20 {}
T {WWL_A6} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WWL_A6 dir=in}
L 4 -100 0 -80 0 {}
T {WWL_A7} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WWL_A7 dir=in}
L 4 -100 20 -80 20 {}
T {WWL_A8} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=WWL_A8 dir=in}
L 4 -100 40 -80 40 {}
T {WWL_A9} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WWL_A9 dir=in}
L 4 -100 60 -80 60 {}
T {WWL_A10} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=WWL_A10 dir=in}
L 4 -100 80 -80 80 {}
T {WWL_A11} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=WWL_A11 dir=in}
L 4 -100 100 -80 100 {}
T {WWL_A12} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=WWL_A12 dir=in}
L 4 -100 120 -80 120 {}
T {WWL_A13} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=WWL_A13 dir=in}
L 4 -100 140 -80 140 {}
T {WWL_A14} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=WWL_A14 dir=in}
L 4 -100 160 -80 160 {}
T {WWL_A15} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=WWL_A15 dir=in}
L 4 -100 180 -80 180 {}
T {WWL_B0} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=WWL_B0 dir=in}
L 4 -100 200 -80 200 {}
T {WWL_B1} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=WWL_B1 dir=in}
L 4 -100 220 -80 220 {}
T {WWL_B2} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=WWL_B2 dir=in}
L 4 -100 240 -80 240 {}
T {WWL_B3} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=WWL_B3 dir=in}
L 4 -100 260 -80 260 {}
T {WWL_B4} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=WWL_B4 dir=in}
L 4 -100 280 -80 280 {}
T {WWL_B5} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=WWL_B5 dir=in}
L 4 -100 300 -80 300 {}
T {WWL_B6} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=WWL_B6 dir=in}
L 4 -100 320 -80 320 {}
T {WWL_B7} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=WWL_B7 dir=in}
L 4 -100 340 -80 340 {}
T {WWL_B8} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=WWL_B8 dir=in}
L 4 -100 360 -80 360 {}
T {WWL_B9} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=WWL_B9 dir=in}
L 4 -100 380 -80 380 {}
T {WWL_B10} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=WWL_B10 dir=in}
L 4 -100 400 -80 400 {}
T {WWL_B11} -75 394 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=WWL_B11 dir=in}
L 4 -100 420 -80 420 {}
T {WWL_B12} -75 414 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=WWL_B12 dir=in}
L 4 -100 440 -80 440 {}
T {WWL_B13} -75 434 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=WWL_B13 dir=in}
L 4 -100 460 -80 460 {}
T {WWL_B14} -75 454 0 0 0.2 0.2 {}
B 5 -102.5 457.5 -97.5 462.5 {name=WWL_B14 dir=in}
L 4 -100 480 -80 480 {}
T {WWL_B15} -75 474 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=WWL_B15 dir=in}
L 4 -100 500 -80 500 {}
T {WE_A} -75 494 0 0 0.2 0.2 {}
B 5 -102.5 497.5 -97.5 502.5 {name=WE_A dir=in}
L 4 -100 520 -80 520 {}
T {WE_B} -75 514 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=WE_B dir=in}
L 4 -100 540 -80 540 {}
T {DIN_A0} -75 534 0 0 0.2 0.2 {}
B 5 -102.5 537.5 -97.5 542.5 {name=DIN_A0 dir=in}
L 4 -100 560 -80 560 {}
T {DIN_A1} -75 554 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=DIN_A1 dir=in}
L 4 -100 580 -80 580 {}
T {DIN_A2} -75 574 0 0 0.2 0.2 {}
B 5 -102.5 577.5 -97.5 582.5 {name=DIN_A2 dir=in}
L 4 -100 600 -80 600 {}
T {DIN_A3} -75 594 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=DIN_A3 dir=in}
L 4 -100 620 -80 620 {}
T {DIN_A4} -75 614 0 0 0.2 0.2 {}
B 5 -102.5 617.5 -97.5 622.5 {name=DIN_A4 dir=in}
L 4 -100 640 -80 640 {}
T {DIN_A5} -75 634 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=DIN_A5 dir=in}
L 4 -100 660 -80 660 {}
T {DIN_A6} -75 654 0 0 0.2 0.2 {}
B 5 -102.5 657.5 -97.5 662.5 {name=DIN_A6 dir=in}
L 4 -100 680 -80 680 {}
T {DIN_A7} -75 674 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=DIN_A7 dir=in}
L 4 -100 700 -80 700 {}
T {DIN_B0} -75 694 0 0 0.2 0.2 {}
B 5 -102.5 697.5 -97.5 702.5 {name=DIN_B0 dir=in}
L 4 -100 720 -80 720 {}
T {DIN_B1} -75 714 0 0 0.2 0.2 {}
B 5 -102.5 717.5 -97.5 722.5 {name=DIN_B1 dir=in}
L 4 -100 740 -80 740 {}
T {DIN_B2} -75 734 0 0 0.2 0.2 {}
B 5 -102.5 737.5 -97.5 742.5 {name=DIN_B2 dir=in}
L 4 -100 760 -80 760 {}
T {DIN_B3} -75 754 0 0 0.2 0.2 {}
B 5 -102.5 757.5 -97.5 762.5 {name=DIN_B3 dir=in}
L 4 -100 780 -80 780 {}
T {DIN_B4} -75 774 0 0 0.2 0.2 {}
B 5 -102.5 777.5 -97.5 782.5 {name=DIN_B4 dir=in}
L 4 -100 800 -80 800 {}
T {DIN_B5} -75 794 0 0 0.2 0.2 {}
B 5 -102.5 797.5 -97.5 802.5 {name=DIN_B5 dir=in}
L 4 -100 820 -80 820 {}
T {DIN_B6} -75 814 0 0 0.2 0.2 {}
B 5 -102.5 817.5 -97.5 822.5 {name=DIN_B6 dir=in}
L 4 -100 840 -80 840 {}
T {DIN_B7} -75 834 0 0 0.2 0.2 {}
B 5 -102.5 837.5 -97.5 842.5 {name=DIN_B7 dir=in}
L 4 100 -840 80 -840 {}
T {DOUT_A0} 75 -846 0 1 0.2 0.2 {}
B 5 97.5 -842.5 102.5 -837.5 {name=DOUT_A0 dir=out}
L 4 100 -820 80 -820 {}
T {DOUT_A1} 75 -826 0 1 0.2 0.2 {}
B 5 97.5 -822.5 102.5 -817.5 {name=DOUT_A1 dir=out}
L 4 100 -800 80 -800 {}
T {DOUT_A2} 75 -806 0 1 0.2 0.2 {}
B 5 97.5 -802.5 102.5 -797.5 {name=DOUT_A2 dir=out}
L 4 100 -780 80 -780 {}
T {DOUT_A3} 75 -786 0 1 0.2 0.2 {}
B 5 97.5 -782.5 102.5 -777.5 {name=DOUT_A3 dir=out}
L 4 100 -760 80 -760 {}
T {DOUT_A4} 75 -766 0 1 0.2 0.2 {}
B 5 97.5 -762.5 102.5 -757.5 {name=DOUT_A4 dir=out}
L 4 100 -740 80 -740 {}
T {DOUT_A5} 75 -746 0 1 0.2 0.2 {}
B 5 97.5 -742.5 102.5 -737.5 {name=DOUT_A5 dir=out}
L 4 100 -720 80 -720 {}
T {DOUT_A6} 75 -726 0 1 0.2 0.2 {}
B 5 97.5 -722.5 102.5 -717.5 {name=DOUT_A6 dir=out}
L 4 100 -700 80 -700 {}
T {DOUT_A7} 75 -706 0 1 0.2 0.2 {}
B 5 97.5 -702.5 102.5 -697.5 {name=DOUT_A7 dir=out}
L 4 100 -680 80 -680 {}
T {DOUT_B0} 75 -686 0 1 0.2 0.2 {}
B 5 97.5 -682.5 102.5 -677.5 {name=DOUT_B0 dir=out}
L 4 100 -660 80 -660 {}
T {DOUT_B1} 75 -666 0 1 0.2 0.2 {}
B 5 97.5 -662.5 102.5 -657.5 {name=DOUT_B1 dir=out}
L 4 100 -640 80 -640 {}
T {DOUT_B2} 75 -646 0 1 0.2 0.2 {}
B 5 97.5 -642.5 102.5 -637.5 {name=DOUT_B2 dir=out}
L 4 100 -620 80 -620 {}
T {DOUT_B3} 75 -626 0 1 0.2 0.2 {}
B 5 97.5 -622.5 102.5 -617.5 {name=DOUT_B3 dir=out}
L 4 100 -600 80 -600 {}
T {DOUT_B4} 75 -606 0 1 0.2 0.2 {}
B 5 97.5 -602.5 102.5 -597.5 {name=DOUT_B4 dir=out}
L 4 100 -580 80 -580 {}
T {DOUT_B5} 75 -586 0 1 0.2 0.2 {}
B 5 97.5 -582.5 102.5 -577.5 {name=DOUT_B5 dir=out}
L 4 100 -560 80 -560 {}
T {DOUT_B6} 75 -566 0 1 0.2 0.2 {}
B 5 97.5 -562.5 102.5 -557.5 {name=DOUT_B6 dir=out}
L 4 100 -540 80 -540 {}
T {DOUT_B7} 75 -546 0 1 0.2 0.2 {}
B 5 97.5 -542.5 102.5 -537.5 {name=DOUT_B7 dir=out}
L 4 0 -880 0 -860 {}
T {VDD} -12 -856 0 0 0.2 0.2 {}
B 5 -2.5 -882.5 2.5 -877.5 {name=VDD dir=inout}
L 4 0 880 0 860 {}
T {VSS} -12 844 0 0 0.2 0.2 {}
B 5 -2.5 877.5 2.5 882.5 {name=VSS dir=inout}
T {@symname} -70 -890 0 0 0.3 0.3 {}
T {@name} -70 895 0 0 0.2 0.2 {}
