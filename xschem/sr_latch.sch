v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=s_n}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=r_n}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l0 lab=q}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=s_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
T {drives a standard-cell input and wire, about 5 fF} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l4 lab=q}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 220 130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vdd}
T {same as MP1} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=q}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=s_n}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=ns}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {stacked pull-down} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=ns}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=qb}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {same as MN1} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l16 lab=qb}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=r_n}
C {devices/lab_pin.sym} 220 610 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vdd}
T {same as MP1} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l20 lab=qb}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 220 770 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vdd}
T {same as MP3} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MN3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=qb}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=r_n}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=nr}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {same as MN1} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=MN4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l28 lab=nr}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vss}
T {same as MN1} 290 1100 0 0 0.2 0.2 {layer=8}
