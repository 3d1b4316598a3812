v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=trim3}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=isrc}
C {devices/opin.sym} -200 320 0 0 {name=p8 lab=isnk}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=trimb0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=trim0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {inverter} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPI1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l4 lab=trimb0}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=trim0}
C {devices/lab_pin.sym} 220 130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vdd}
T {inverter} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNI2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=trimb1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=trim1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {inverter} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPI2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l12 lab=trimb1}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=trim1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vdd}
T {inverter} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNI3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=trimb2}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=trim2}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {inverter} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPI3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l20 lab=trimb2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=trim2}
C {devices/lab_pin.sym} 220 770 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vdd}
T {inverter} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MNI4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=trimb3}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=trim3}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {inverter} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPI4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l28 lab=trimb3}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=trim3}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vdd}
T {inverter} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MK0 L=1 W=100 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=nk}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
T {fixed 62.5 uA, 50 fingers at 0.625 uA/um} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MK1 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l36 lab=k1}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 720 190 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vss}
T {one step, 3% of the code-8 current} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MK2 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l40 lab=k2}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 720 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vss}
T {two steps} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MK3 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l44 lab=k3}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 720 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
T {four steps} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MK4 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l48 lab=k4}
C {devices/lab_pin.sym} 680 640 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 720 670 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 720 640 0 1 {name=l51 lab=vss}
T {eight steps} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MKS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=nk}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=trim0}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=k1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vss}
T {steers the step to the ladder} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MKS2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l56 lab=nk}
C {devices/lab_pin.sym} 680 960 0 0 {name=l57 lab=trim1}
C {devices/lab_pin.sym} 720 990 0 1 {name=l58 lab=k2}
C {devices/lab_pin.sym} 720 960 0 1 {name=l59 lab=vss}
T {steers to the ladder} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=MKS3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l60 lab=nk}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l61 lab=trim2}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l62 lab=k3}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l63 lab=vss}
T {steers to the ladder} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKS4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l64 lab=nk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 lab=trim3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 lab=k4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=vss}
T {steers to the ladder} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MKD1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=trimb0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l70 lab=k1}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l71 lab=vss}
T {dumps the step to vdd, no mirror drain left floating} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MKD2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l73 lab=trimb1}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l74 lab=k2}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l75 lab=vss}
T {dumps to vdd} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MKD3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l77 lab=trimb2}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l78 lab=k3}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l79 lab=vss}
T {dumps to vdd} 1290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MKD4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l81 lab=trimb3}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l82 lab=k4}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l83 lab=vss}
T {dumps to vdd} 1290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MCK L=0.5 W=160 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l84 lab=isnk}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l85 lab=vc}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l86 lab=nk}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l87 lab=vss}
T {cascode, bank drains near 0.3 V at any ladder end} 1290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MJ0 L=1 W=100 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l88 lab=nj}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l91 lab=vss}
T {copy of MK0} 1290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MJ1 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l92 lab=j1}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l95 lab=vss}
T {copy of MK1} 1290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MJ2 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l96 lab=j2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l99 lab=vss}
T {copy of MK2} 1790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MJ3 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l100 lab=j3}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l101 lab=vbn}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l103 lab=vss}
T {copy of MK3} 1790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MJ4 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l104 lab=j4}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l105 lab=vbn}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l107 lab=vss}
T {copy of MK4} 1790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 480 0 0 {name=MJS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l108 lab=nj}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l109 lab=trim0}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l110 lab=j1}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l111 lab=vss}
T {steers to the mirror} 1790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MJS2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l112 lab=nj}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l113 lab=trim1}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l114 lab=j2}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l115 lab=vss}
T {steers to the mirror} 1790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MJS3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l116 lab=nj}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l117 lab=trim2}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l118 lab=j3}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l119 lab=vss}
T {steers to the mirror} 1790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MJS4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l120 lab=nj}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l121 lab=trim3}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l122 lab=j4}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l123 lab=vss}
T {steers to the mirror} 1790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1120 0 0 {name=MJD1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1090 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l125 lab=trimb0}
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l126 lab=j1}
C {devices/lab_pin.sym} 1720 1120 0 1 {name=l127 lab=vss}
T {dumps to vdd} 1790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MJD2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l129 lab=trimb1}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l130 lab=j2}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l131 lab=vss}
T {dumps to vdd} 2290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MJD3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l133 lab=trimb2}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l134 lab=j3}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l135 lab=vss}
T {dumps to vdd} 2290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MJD4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l137 lab=trimb3}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l138 lab=j4}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l139 lab=vss}
T {dumps to vdd} 2290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MCJ L=0.5 W=160 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l140 lab=pd}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l141 lab=vc}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l142 lab=nj}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l143 lab=vss}
T {cascode, keeps the supply off the copy bank} 2290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2200 640 0 0 {name=MP1 L=4 W=960 nf=48 ad=139.2 as=145 pd=973.9 ps=1014 nrd=0.0003021 nrs=0.0003021 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l144 lab=pd}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l145 lab=pd}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2220 640 0 1 {name=l147 lab=vdd}
T {diode, L = 4 um has the lowest pfet output conductance, Vdsat near 0.1 V} 2290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MP2 L=4 W=960 nf=48 ad=139.2 as=145 pd=973.9 ps=1014 nrd=0.0003021 nrs=0.0003021 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l148 lab=isrc}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l149 lab=pd}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l151 lab=vdd}
T {source into the ladder top, 50 mV over Vdsat at slow_cold, code 15} 2290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MB1 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l152 lab=pb}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l153 lab=vbn}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2220 960 0 1 {name=l155 lab=vss}
T {10 uA copy of the bias diode} 2290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1120 0 0 {name=MB2 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l156 lab=pb}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=l157 lab=pb}
C {devices/lab_pin.sym} 2220 1090 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2220 1120 0 1 {name=l159 lab=vdd}
T {diode} 2290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MB3 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l160 lab=vc}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l161 lab=pb}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l163 lab=vdd}
T {10 uA into MD} 2790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2700 160 0 0 {name=MD L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l164 lab=vc}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l165 lab=vc}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l167 lab=vss}
T {narrow diode, cascode gate 0.3 V above the cascode Vgs at every corner} 2790 140 0 0 0.2 0.2 {layer=8}
