v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 520 -80 520 -80 -20 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=r0 dir=inout}
T {r0} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=r1 dir=inout}
T {r1} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=r2 dir=inout}
T {r2} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=r3 dir=inout}
T {r3} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=r4 dir=inout}
T {r4} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=r5 dir=inout}
T {r5} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=r6 dir=inout}
T {r6} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=r7 dir=inout}
T {r7} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=r8 dir=inout}
T {r8} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=r9 dir=inout}
T {r9} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=r10 dir=inout}
T {r10} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=r11 dir=inout}
T {r11} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=r12 dir=inout}
T {r12} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=r13 dir=inout}
T {r13} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=r14 dir=inout}
T {r14} 75 294 0 1 0.15 0.15 {}
L 4 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=r15 dir=inout}
T {r15} 75 314 0 1 0.15 0.15 {}
L 4 80 340 100 340 {}
B 5 97.5 337.5 102.5 342.5 {name=r16 dir=inout}
T {r16} 75 334 0 1 0.15 0.15 {}
L 4 80 360 100 360 {}
B 5 97.5 357.5 102.5 362.5 {name=r17 dir=inout}
T {r17} 75 354 0 1 0.15 0.15 {}
L 4 80 380 100 380 {}
B 5 97.5 377.5 102.5 382.5 {name=r18 dir=inout}
T {r18} 75 374 0 1 0.15 0.15 {}
L 4 80 400 100 400 {}
B 5 97.5 397.5 102.5 402.5 {name=r19 dir=inout}
T {r19} 75 394 0 1 0.15 0.15 {}
L 4 80 420 100 420 {}
B 5 97.5 417.5 102.5 422.5 {name=r20 dir=inout}
T {r20} 75 414 0 1 0.15 0.15 {}
L 4 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=r21 dir=inout}
T {r21} 75 434 0 1 0.15 0.15 {}
L 4 80 460 100 460 {}
B 5 97.5 457.5 102.5 462.5 {name=r22 dir=inout}
T {r22} 75 454 0 1 0.15 0.15 {}
L 4 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=r23 dir=inout}
T {r23} 75 474 0 1 0.15 0.15 {}
L 4 80 500 100 500 {}
B 5 97.5 497.5 102.5 502.5 {name=r24 dir=inout}
T {r24} 75 494 0 1 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 525 0 0 0.2 0.2 {}
