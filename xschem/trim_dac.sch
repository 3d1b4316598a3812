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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MK0 L=1 W=50 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=isnk}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {fixed 62.5 uA, 25 fingers} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MK1 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=k1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {one step of one finger, 3% of the code-8 current} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MK2 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=k2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {two steps} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MK3 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=k3}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {four steps} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MK4 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=k4}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {eight steps} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l20 lab=isnk}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=trim0}
C {devices/lab_pin.sym} 220 830 0 1 {name=l22 lab=k1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vss}
T {switch, drop under 5 mV} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MS2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=isnk}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=trim1}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=k2}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {switch} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=MS3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l28 lab=isnk}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=trim2}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l30 lab=k3}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vss}
T {switch} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=isnk}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=trim3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=k4}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
T {switch} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MJ0 L=1 W=50 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l36 lab=pd}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 720 190 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vss}
T {copy of MK0} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MJ1 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l40 lab=j1}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 720 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vss}
T {copy of MK1} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MJ2 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l44 lab=j2}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 720 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
T {copy of MK2} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MJ3 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l48 lab=j3}
C {devices/lab_pin.sym} 680 640 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 720 670 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 720 640 0 1 {name=l51 lab=vss}
T {copy of MK3} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MJ4 L=1 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=j4}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vss}
T {copy of MK4} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MT1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l56 lab=pd}
C {devices/lab_pin.sym} 680 960 0 0 {name=l57 lab=trim0}
C {devices/lab_pin.sym} 720 990 0 1 {name=l58 lab=j1}
C {devices/lab_pin.sym} 720 960 0 1 {name=l59 lab=vss}
T {switch} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=MT2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l60 lab=pd}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l61 lab=trim1}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l62 lab=j2}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l63 lab=vss}
T {switch} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l64 lab=pd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 lab=trim2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l66 lab=j3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=vss}
T {switch} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MT4 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l68 lab=pd}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=trim3}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l70 lab=j4}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l71 lab=vss}
T {switch} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MP1 L=1 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l72 lab=pd}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l73 lab=pd}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l75 lab=vdd}
T {diode, Vdsat near 0.1 V, L = 1 um against channel-length modulation} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MP2 L=1 W=240 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l76 lab=isrc}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l77 lab=pd}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l79 lab=vdd}
T {source into the ladder top, about 0.25 V left at slow_cold} 1290 460 0 0 0.2 0.2 {layer=8}
