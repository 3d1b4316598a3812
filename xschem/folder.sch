v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folder} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=refp0}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=refp1}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=refp2}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=refp3}
C {devices/ipin.sym} -200 360 0 0 {name=p9 lab=refp4}
C {devices/ipin.sym} -200 400 0 0 {name=p10 lab=refp5}
C {devices/ipin.sym} -200 440 0 0 {name=p11 lab=refn0}
C {devices/ipin.sym} -200 480 0 0 {name=p12 lab=refn1}
C {devices/ipin.sym} -200 520 0 0 {name=p13 lab=refn2}
C {devices/ipin.sym} -200 560 0 0 {name=p14 lab=refn3}
C {devices/ipin.sym} -200 600 0 0 {name=p15 lab=refn4}
C {devices/ipin.sym} -200 640 0 0 {name=p16 lab=refn5}
C {devices/opin.sym} -200 680 0 0 {name=p17 lab=outp}
C {devices/opin.sym} -200 720 0 0 {name=p18 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M0A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=xp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=vinp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=tp0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {6 um2 for 2.2 mV sigma; narrow, because the gate charge that each quad kicks into its tail and the ladder sets the error at full slope} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M0B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=xn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=refp0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=tp0}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {matched to the quad} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=M0C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=xn}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=vinn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=tn0}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {matched to the quad} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=M0D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=xp}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=refn0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=tn0}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {matched to the quad} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MT0P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=tp0}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=vbt}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {107 uA, 44 fingers against the four of MBX; L = 0.5 um at low density for tail headroom with the narrow quads} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MT0N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l20 lab=tn0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=vbt}
C {devices/lab_pin.sym} 220 830 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vss}
T {same tail} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=M1A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=xn}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=vinp}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=tp1}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {matched to the quad} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=M1B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l28 lab=xp}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=refp1}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l30 lab=tp1}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vss}
T {matched to the quad} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M1C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=xp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=vinn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=tn1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
T {matched to the quad} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=M1D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l36 lab=xn}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=refn1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l38 lab=tn1}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vss}
T {matched to the quad} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MT1P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l40 lab=tp1}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=vbt}
C {devices/lab_pin.sym} 720 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vss}
T {same tail} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MT1N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l44 lab=tn1}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=vbt}
C {devices/lab_pin.sym} 720 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
T {same tail} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=M2A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l48 lab=xp}
C {devices/lab_pin.sym} 680 640 0 0 {name=l49 lab=vinp}
C {devices/lab_pin.sym} 720 670 0 1 {name=l50 lab=tp2}
C {devices/lab_pin.sym} 720 640 0 1 {name=l51 lab=vss}
T {matched to the quad} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=M2B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=xn}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=refp2}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=tp2}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vss}
T {matched to the quad} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 960 0 0 {name=M2C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l56 lab=xn}
C {devices/lab_pin.sym} 680 960 0 0 {name=l57 lab=vinn}
C {devices/lab_pin.sym} 720 990 0 1 {name=l58 lab=tn2}
C {devices/lab_pin.sym} 720 960 0 1 {name=l59 lab=vss}
T {matched to the quad} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1120 0 0 {name=M2D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l60 lab=xp}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l61 lab=refn2}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l62 lab=tn2}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l63 lab=vss}
T {matched to the quad} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT2P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l64 lab=tp2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 lab=vbt}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=vss}
T {same tail} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MT2N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l68 lab=tn2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=vbt}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l71 lab=vss}
T {same tail} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=M3A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l72 lab=xn}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l73 lab=vinp}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l74 lab=tp3}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l75 lab=vss}
T {matched to the quad} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=M3B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l76 lab=xp}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l77 lab=refp3}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l78 lab=tp3}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l79 lab=vss}
T {matched to the quad} 1290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 640 0 0 {name=M3C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l80 lab=xp}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l81 lab=vinn}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l82 lab=tn3}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l83 lab=vss}
T {matched to the quad} 1290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=M3D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l84 lab=xn}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l85 lab=refn3}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l86 lab=tn3}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l87 lab=vss}
T {matched to the quad} 1290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MT3P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l88 lab=tp3}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l89 lab=vbt}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l91 lab=vss}
T {same tail} 1290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MT3N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l92 lab=tn3}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l93 lab=vbt}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l95 lab=vss}
T {same tail} 1290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M4A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l96 lab=xp}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l97 lab=vinp}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l98 lab=tp4}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l99 lab=vss}
T {matched to the quad} 1790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 160 0 0 {name=M4B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l100 lab=xn}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l101 lab=refp4}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l102 lab=tp4}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l103 lab=vss}
T {matched to the quad} 1790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 320 0 0 {name=M4C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l104 lab=xn}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l105 lab=vinn}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l106 lab=tn4}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l107 lab=vss}
T {matched to the quad} 1790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 480 0 0 {name=M4D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l108 lab=xp}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l109 lab=refn4}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l110 lab=tn4}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l111 lab=vss}
T {matched to the quad} 1790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MT4P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l112 lab=tp4}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l113 lab=vbt}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l115 lab=vss}
T {same tail} 1790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MT4N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l116 lab=tn4}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l117 lab=vbt}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l119 lab=vss}
T {same tail} 1790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 960 0 0 {name=M5A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l120 lab=xn}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l121 lab=vinp}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l122 lab=tp5}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l123 lab=vss}
T {matched to the quad} 1790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1120 0 0 {name=M5B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1090 0 1 {name=l124 lab=xp}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l125 lab=refp5}
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l126 lab=tp5}
C {devices/lab_pin.sym} 1720 1120 0 1 {name=l127 lab=vss}
T {matched to the quad} 1790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M5C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l128 lab=xp}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l129 lab=vinn}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l130 lab=tn5}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l131 lab=vss}
T {matched to the quad} 2290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 160 0 0 {name=M5D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l132 lab=xn}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l133 lab=refn5}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l134 lab=tn5}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l135 lab=vss}
T {matched to the quad} 2290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MT5P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l136 lab=tp5}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l137 lab=vbt}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l139 lab=vss}
T {same tail} 2290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MT5N L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l140 lab=tn5}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l141 lab=vbt}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l143 lab=vss}
T {same tail} 2290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 640 0 0 {name=M6A L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l144 lab=xn}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l145 lab=vinp}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l146 lab=tp6}
C {devices/lab_pin.sym} 2220 640 0 1 {name=l147 lab=vss}
T {follows vinp, its tail charge cancels M6C's} 2290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 800 0 0 {name=M6B L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l148 lab=xp}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l150 lab=tp6}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l151 lab=vss}
T {off, matches the drain load on xp} 2290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 960 0 0 {name=M6C L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l152 lab=xn}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l153 lab=vinn}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l154 lab=tn6}
C {devices/lab_pin.sym} 2220 960 0 1 {name=l155 lab=vss}
T {follows vinn} 2290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1120 0 0 {name=M6D L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1090 0 1 {name=l156 lab=xp}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l158 lab=tn6}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l159 lab=vss}
T {off, as M6B} 2290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MT6P L=0.5 W=176 nf=44 ad=25.52 as=26.68 pd=188.8 ps=197.3 nrd=0.001648 nrs=0.001648 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l160 lab=tp6}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l161 lab=vbt}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l163 lab=vss}
T {same tail} 2790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MT6N L=0.5 W=184 nf=46 ad=26.68 as=27.84 pd=197.3 ps=205.9 nrd=0.001576 nrs=0.001576 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l164 lab=tn6}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l165 lab=vbt}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l167 lab=vss}
T {two fingers more, make up the extra current of the quad tails that sit high; 46 balances the folder at tt} 2790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 320 0 0 {name=M7P L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l168 lab=xp}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l171 lab=vss}
T {off} 2790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 480 0 0 {name=M7N L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l172 lab=xn}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2720 510 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l175 lab=vss}
T {off} 2790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 640 0 0 {name=MSP L=2 W=192 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l176 lab=xp}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l177 lab=vbp}
C {devices/lab_pin.sym} 2720 610 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2720 640 0 1 {name=l179 lab=vdd}
T {480 uA, 24 fingers of MBP, 384 um2 for 0.2% sigma; it takes most of the tail current, so that MCP carries about 0.3 mA and the load drop leaves MCP in saturation at 1.62 V and 85 C} 2790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=MSN L=2 W=192 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l180 lab=xn}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l181 lab=vbp}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l183 lab=vdd}
T {matched to MSP} 2790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 960 0 0 {name=MCP L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l184 lab=outp}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l185 lab=vcg}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l186 lab=xp}
C {devices/lab_pin.sym} 2720 960 0 1 {name=l187 lab=vss}
T {common gate, hides the quad drains from the output} 2790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1120 0 0 {name=MCN L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1090 0 1 {name=l188 lab=outn}
C {devices/lab_pin.sym} 2680 1120 0 0 {name=l189 lab=vcg}
C {devices/lab_pin.sym} 2720 1150 0 1 {name=l190 lab=xn}
C {devices/lab_pin.sym} 2720 1120 0 1 {name=l191 lab=vss}
T {matched to MCP} 2790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=RLP W=5.73 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l193 lab=outp}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l194 lab=vss}
T {1490 ohm at tt, sets the gain with the ring, 5.73 um for matching; L = 25 um holds the gain at 0.7 at slow_cold and keeps the common-gate device in saturation at 1.62 V and 85 C} 3290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 160 0 0 {name=RLN W=5.73 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l196 lab=outn}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l197 lab=vss}
T {matched to RLP} 3290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MBN L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l198 lab=vbp}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l199 lab=vbn}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 3220 320 0 1 {name=l201 lab=vss}
T {20 uA from the tail bias} 3290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 480 0 0 {name=MBP L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l202 lab=vbp}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l203 lab=vbp}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l205 lab=vdd}
T {diode, one source finger, 0.3 V overdrive for matching; lvt so that MBN keeps its saturation at 1.62 V when slow and cold} 3290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 640 0 0 {name=MFP L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537 nrs=0.0537 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 610 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l207 lab=refp5}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l208 lab=vf}
C {devices/lab_pin.sym} 3220 640 0 1 {name=l209 lab=vss}
T {replica of an outer quad device at its density} 3290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 800 0 0 {name=MFN L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 nrd=0.0537 nrs=0.0537 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l211 lab=refn0}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l212 lab=vf}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l213 lab=vss}
T {the higher of the two outer taps leads} 3290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=MBT L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l214 lab=vf}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l215 lab=vbn}
C {devices/lab_pin.sym} 3220 990 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 3220 960 0 1 {name=l217 lab=vss}
T {20 uA} 3290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 1120 0 0 {name=RM W=1.41 L=12.69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1090 0 0 {name=l218 lab=vx}
C {devices/lab_pin.sym} 3200 1150 0 0 {name=l219 lab=vf}
C {devices/lab_pin.sym} 3180 1120 0 0 {name=l220 lab=vss}
T {adds to the drain margin of the outer quad devices, 1.41 um is a drawn width of the kit} 3290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 0 0 0 {name=MCR L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l221 lab=vcg}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l222 lab=vcg}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l223 lab=vx}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l224 lab=vss}
T {replica of MCP at about its current density} 3790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3700 160 0 0 {name=MBM L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 130 0 1 {name=l225 lab=vbc}
C {devices/lab_pin.sym} 3680 160 0 0 {name=l226 lab=vbn}
C {devices/lab_pin.sym} 3720 190 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 3720 160 0 1 {name=l228 lab=vss}
T {5 uA} 3790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3700 320 0 0 {name=MBD L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l229 lab=vbc}
C {devices/lab_pin.sym} 3680 320 0 0 {name=l230 lab=vbc}
C {devices/lab_pin.sym} 3720 290 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l232 lab=vdd}
T {diode in weak inversion, low Vdsat for vcg near vdd} 3790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3700 480 0 0 {name=MBC L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 510 0 1 {name=l233 lab=vcg}
C {devices/lab_pin.sym} 3680 480 0 0 {name=l234 lab=vbc}
C {devices/lab_pin.sym} 3720 450 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 3720 480 0 1 {name=l236 lab=vdd}
T {10 uA} 3790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 640 0 0 {name=MBB L=2 W=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 nrd=0.07436 nrs=0.07436 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 670 0 1 {name=l900 lab=vbt}
C {devices/lab_pin.sym} 3680 640 0 0 {name=l901 lab=vbp}
C {devices/lab_pin.sym} 3720 610 0 1 {name=l902 lab=vdd}
C {devices/lab_pin.sym} 3720 640 0 1 {name=l903 lab=vdd}
T {9.75 uA, a copy of MBP, so that the tails track the DC sources; W = 3.9 sets the tails to 107 uA, which keeps power within 18 mW} 3790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3700 800 0 0 {name=MBX L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 770 0 1 {name=l904 lab=vbt}
C {devices/lab_pin.sym} 3680 800 0 0 {name=l905 lab=vbt}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 3720 800 0 1 {name=l907 lab=vss}
T {tail bias diode, four 4 um fingers at L = 0.5 um as the tails} 3790 780 0 0 0.2 0.2 {layer=8}
