v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 820 -80 820 -80 -20 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=fap dir=inout}
T {fap} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=fan dir=inout}
T {fan} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=fbp dir=inout}
T {fbp} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=fbn dir=inout}
T {fbn} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=fcp dir=inout}
T {fcp} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=fcn dir=inout}
T {fcn} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=fdp dir=inout}
T {fdp} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=fdn dir=inout}
T {fdn} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=s0p dir=inout}
T {s0p} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=s0n dir=inout}
T {s0n} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=s1p dir=inout}
T {s1p} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=s1n dir=inout}
T {s1n} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=s2p dir=inout}
T {s2p} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=s2n dir=inout}
T {s2n} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=s3p dir=inout}
T {s3p} 75 294 0 1 0.15 0.15 {}
L 4 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=s3n dir=inout}
T {s3n} 75 314 0 1 0.15 0.15 {}
L 4 80 340 100 340 {}
B 5 97.5 337.5 102.5 342.5 {name=s4p dir=inout}
T {s4p} 75 334 0 1 0.15 0.15 {}
L 4 80 360 100 360 {}
B 5 97.5 357.5 102.5 362.5 {name=s4n dir=inout}
T {s4n} 75 354 0 1 0.15 0.15 {}
L 4 80 380 100 380 {}
B 5 97.5 377.5 102.5 382.5 {name=s5p dir=inout}
T {s5p} 75 374 0 1 0.15 0.15 {}
L 4 80 400 100 400 {}
B 5 97.5 397.5 102.5 402.5 {name=s5n dir=inout}
T {s5n} 75 394 0 1 0.15 0.15 {}
L 4 80 420 100 420 {}
B 5 97.5 417.5 102.5 422.5 {name=s6p dir=inout}
T {s6p} 75 414 0 1 0.15 0.15 {}
L 4 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=s6n dir=inout}
T {s6n} 75 434 0 1 0.15 0.15 {}
L 4 80 460 100 460 {}
B 5 97.5 457.5 102.5 462.5 {name=s7p dir=inout}
T {s7p} 75 454 0 1 0.15 0.15 {}
L 4 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=s7n dir=inout}
T {s7n} 75 474 0 1 0.15 0.15 {}
L 4 80 500 100 500 {}
B 5 97.5 497.5 102.5 502.5 {name=s8p dir=inout}
T {s8p} 75 494 0 1 0.15 0.15 {}
L 4 80 520 100 520 {}
B 5 97.5 517.5 102.5 522.5 {name=s8n dir=inout}
T {s8n} 75 514 0 1 0.15 0.15 {}
L 4 80 540 100 540 {}
B 5 97.5 537.5 102.5 542.5 {name=s9p dir=inout}
T {s9p} 75 534 0 1 0.15 0.15 {}
L 4 80 560 100 560 {}
B 5 97.5 557.5 102.5 562.5 {name=s9n dir=inout}
T {s9n} 75 554 0 1 0.15 0.15 {}
L 4 80 580 100 580 {}
B 5 97.5 577.5 102.5 582.5 {name=s10p dir=inout}
T {s10p} 75 574 0 1 0.15 0.15 {}
L 4 80 600 100 600 {}
B 5 97.5 597.5 102.5 602.5 {name=s10n dir=inout}
T {s10n} 75 594 0 1 0.15 0.15 {}
L 4 80 620 100 620 {}
B 5 97.5 617.5 102.5 622.5 {name=s11p dir=inout}
T {s11p} 75 614 0 1 0.15 0.15 {}
L 4 80 640 100 640 {}
B 5 97.5 637.5 102.5 642.5 {name=s11n dir=inout}
T {s11n} 75 634 0 1 0.15 0.15 {}
L 4 80 660 100 660 {}
B 5 97.5 657.5 102.5 662.5 {name=s12p dir=inout}
T {s12p} 75 654 0 1 0.15 0.15 {}
L 4 80 680 100 680 {}
B 5 97.5 677.5 102.5 682.5 {name=s12n dir=inout}
T {s12n} 75 674 0 1 0.15 0.15 {}
L 4 80 700 100 700 {}
B 5 97.5 697.5 102.5 702.5 {name=s13p dir=inout}
T {s13p} 75 694 0 1 0.15 0.15 {}
L 4 80 720 100 720 {}
B 5 97.5 717.5 102.5 722.5 {name=s13n dir=inout}
T {s13n} 75 714 0 1 0.15 0.15 {}
L 4 80 740 100 740 {}
B 5 97.5 737.5 102.5 742.5 {name=s14p dir=inout}
T {s14p} 75 734 0 1 0.15 0.15 {}
L 4 80 760 100 760 {}
B 5 97.5 757.5 102.5 762.5 {name=s14n dir=inout}
T {s14n} 75 754 0 1 0.15 0.15 {}
L 4 80 780 100 780 {}
B 5 97.5 777.5 102.5 782.5 {name=s15p dir=inout}
T {s15p} 75 774 0 1 0.15 0.15 {}
L 4 80 800 100 800 {}
B 5 97.5 797.5 102.5 802.5 {name=s15n dir=inout}
T {s15n} 75 794 0 1 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 825 0 0 0.2 0.2 {}
