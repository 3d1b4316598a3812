v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_follower} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=vinn}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=mid}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RS1 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 lab=vinp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 lab=cm}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vss}
T {9.2 kohm, light load on the 50 ohm source} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=RS2 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l3 lab=vinn}
C {devices/lab_pin.sym} 200 190 0 0 {name=l4 lab=cm}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=vss}
T {equal to RS1} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=MR L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l6 lab=g}
C {devices/lab_pin.sym} 180 320 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=cm}
C {devices/lab_pin.sym} 220 320 0 1 {name=l9 lab=cm}
T {20 uA, L = 1 um against DIBL, because MR and MF sit at unequal Vds} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN1 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l10 lab=g}
C {devices/lab_pin.sym} 180 480 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 220 510 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l13 lab=vss}
T {20 uA replica sink, copy of the bias diode} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP3 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l14 lab=cm}
C {devices/lab_pin.sym} 180 640 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 220 640 0 1 {name=l17 lab=vdd}
T {20 uA into the sense node, L = 2 um against channel-length modulation} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MF L=1 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l19 lab=g}
C {devices/lab_pin.sym} 220 770 0 1 {name=l20 lab=mid}
C {devices/lab_pin.sym} 220 800 0 1 {name=l21 lab=mid}
T {80 uA, density of MR, well on source} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MP4 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 1 {name=l22 lab=mid}
C {devices/lab_pin.sym} 180 960 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 220 960 0 1 {name=l25 lab=vdd}
T {80 uA into mid} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=MN2 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l26 lab=pb}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l29 lab=vss}
T {20 uA} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP5 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l30 lab=pb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l33 lab=vdd}
T {diode for MP3 and MP4} 790 -20 0 0 0.2 0.2 {layer=8}
