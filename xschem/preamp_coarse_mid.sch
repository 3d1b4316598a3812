v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp_coarse_mid} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=vinn}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=refn}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -200 320 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MA L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=tp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {2 um2, 0.5 LSB crossing sigma is plenty against 8 LSB} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=MB L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=refp}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=tp}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {matched to the quad} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=MC L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=tn}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {matched to the quad} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=MD L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=outn}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=refn}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=tn}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {matched to the quad} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MTP L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=tp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {50 uA, 40 fingers of the bias diode} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MTN L=1 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l20 lab=tn}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vss}
T {same tail} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R1 W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 200 990 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 180 960 0 0 {name=l26 lab=vss}
T {9 kohm, same output level as the fine preamp at the crossing} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 1120 0 0 {name=R2 W=1 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l28 lab=outp}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=vss}
T {matched to R1} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CP W=3.5 L=3.5 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
T {25 fF, about 300 ps with the load, as the folder and fine preamp take} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=CN W=3.5 L=3.5 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l32 lab=outn}
C {devices/lab_pin.sym} 700 190 0 0 {name=l33 lab=vss}
T {matched to CP} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=RSP W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l101 lab=vinp}
C {devices/lab_pin.sym} 700 350 0 0 {name=l102 lab=gp}
C {devices/lab_pin.sym} 680 320 0 0 {name=l103 lab=vss}
T {6 kohm, high so that the RC loads the input little; with CSP it delays the quads' input as the fine path delays the fine latches'} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=RSN W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 0 {name=l104 lab=vinn}
C {devices/lab_pin.sym} 700 510 0 0 {name=l105 lab=gn}
C {devices/lab_pin.sym} 680 480 0 0 {name=l106 lab=vss}
T {matched to RSP} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 640 0 0 {name=CSP W=4.3 L=4.3 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 610 0 0 {name=l107 lab=gp}
C {devices/lab_pin.sym} 700 670 0 0 {name=l108 lab=vss}
T {37 fF; with the two quad gates about 0.35 ns, matched at full slope by make coarse-timing} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CSN W=4.3 L=4.3 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l109 lab=gn}
C {devices/lab_pin.sym} 700 830 0 0 {name=l110 lab=vss}
T {matched to CSP} 790 780 0 0 0.2 0.2 {layer=8}
