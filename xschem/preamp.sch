v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.53 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {7.4 um2 for 1.2 mV offset, short L for gm} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M2 L=0.53 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {matched to M1} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MT L=1 W=144 nf=72 ad=20.88 as=21.46 pd=164.9 ps=169.5 nrd=0.002014 nrs=0.002014 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=tail}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {90 uA, 72 fingers of the bias diode} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 200 510 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 lab=vss}
T {10 kohm, gain near 6 with 0.45 V drop} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=R2 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 200 670 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=vss}
T {matched to R1} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CN1 W=1.6 L=1.6 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l19 lab=outp}
T {about 5 fF, cancels the Miller part of M1's Cgd: 21 to 42 fF into the ring over the corners instead of 61 to 69 fF} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=CN2 W=1.6 L=1.6 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l20 lab=inn}
C {devices/lab_pin.sym} 700 190 0 0 {name=l21 lab=outn}
T {matched to CN1} 790 140 0 0 0.2 0.2 {layer=8}
