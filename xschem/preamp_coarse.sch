v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp_coarse} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=refp0}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=refn0}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=refp1}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=refn1}
C {devices/opin.sym} -200 360 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -200 400 0 0 {name=p10 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M0A L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=tp0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {2 um2, 0.5 LSB crossing sigma is plenty against 8 LSB} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M0B L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=refp0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=tp0}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {matched to the quad} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=M0C L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=tn0}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {matched to the quad} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=M0D L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=outn}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=refn0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=tn0}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {matched to the quad} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MT0P L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=tp0}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {50 uA, 40 fingers of the bias diode} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MT0N L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l20 lab=tn0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vss}
T {same tail} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=M1A L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=outp}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=gp}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=tp1}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {matched to quad 0} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=M1B L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l28 lab=outn}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=refp1}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l30 lab=tp1}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vss}
T {matched to quad 0} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M1C L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=tn1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
T {matched to quad 0} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=M1D L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l36 lab=outp}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=refn1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l38 lab=tn1}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vss}
T {matched to quad 0} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MT1P L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l40 lab=tp1}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 720 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vss}
T {same tail} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MT1N L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l44 lab=tn1}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 720 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
T {same tail} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=MBA L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l48 lab=outp}
C {devices/lab_pin.sym} 680 640 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} 720 670 0 1 {name=l50 lab=tb}
C {devices/lab_pin.sym} 720 640 0 1 {name=l51 lab=vss}
T {as a quad device} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MBB L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=outp}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=gn}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=tb}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vss}
T {as a quad device} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 960 0 0 {name=MBC L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l56 lab=outn}
C {devices/lab_pin.sym} 680 960 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 720 990 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 720 960 0 1 {name=l59 lab=vss}
T {off, matches the drain load on outp} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1120 0 0 {name=MBD L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l60 lab=outn}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l63 lab=vss}
T {off, as MBC} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTB0 L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l64 lab=tb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=vss}
T {same tail} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MTB1 L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l68 lab=tb}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l71 lab=vss}
T {same tail} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=R1 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l74 lab=vss}
T {3 kohm, 0.45 V drop at the 150 uA of a crossing} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=R2 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l77 lab=vss}
T {matched to R1} 1290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 640 0 0 {name=CP W=7 L=7 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l79 lab=vss}
T {0.1 pF, about 300 ps with the load, as the folder and fine preamp take} 1290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CN W=7 L=7 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l81 lab=vss}
T {matched to CP} 1290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 960 0 0 {name=RSP W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l101 lab=vinp}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l102 lab=gp}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l103 lab=vss}
T {6 kohm, high so that the RC loads the input little; with CSP it delays the quads' input as the fine path delays the fine latches'} 1290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=RSN W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l104 lab=vinn}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l105 lab=gn}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l106 lab=vss}
T {matched to RSP} 1290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CSP W=3.7 L=3.7 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l107 lab=gp}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l108 lab=vss}
T {27 fF; with the six quad gates about 0.35 ns, matched at full slope by make coarse-timing} 1790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 160 0 0 {name=CSN W=3.7 L=3.7 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l110 lab=vss}
T {matched to CSP} 1790 140 0 0 0.2 0.2 {layer=8}
