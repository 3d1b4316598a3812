v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {as wide as each input device, for a fast first discharge} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M1 L=0.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l4 lab=xn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {0.8 um2, about 5 mV for the pair alone; the whole latch measures about 8 mV sigma, 1.3 mV behind the preamp gain of 6} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M2 L=0.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=xp}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {matched to M1} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l12 lab=dn}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=dp}
C {devices/lab_pin.sym} 220 510 0 1 {name=l14 lab=xn}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vss}
T {regeneration} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=dp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=xp}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {matched to M3} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l20 lab=dn}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=dp}
C {devices/lab_pin.sym} 220 770 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vdd}
T {regeneration} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 1 {name=l24 lab=dp}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 220 930 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vdd}
T {matched to M5} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=M7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l28 lab=dn}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vdd}
T {small, to keep the clock load low} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l32 lab=dp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vdd}
T {matched to M7} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M9 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l36 lab=xn}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 720 130 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vdd}
T {clears the internal nodes to stop memory between cycles} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M10 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l40 lab=xp}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 720 290 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vdd}
T {matched to M9} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l44 lab=bn}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=dn}
C {devices/lab_pin.sym} 720 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vss}
T {light, equal load on the regenerating nodes} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M12 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l48 lab=bn}
C {devices/lab_pin.sym} 680 640 0 0 {name=l49 lab=dn}
C {devices/lab_pin.sym} 720 610 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 720 640 0 1 {name=l51 lab=vdd}
T {twice the nfet} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M13 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l52 lab=bp}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 lab=dp}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=vss}
T {matched to M11} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=M14 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l56 lab=bp}
C {devices/lab_pin.sym} 680 960 0 0 {name=l57 lab=dp}
C {devices/lab_pin.sym} 720 930 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 720 960 0 1 {name=l59 lab=vdd}
T {matched to M12} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=M15 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l60 lab=outn}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l61 lab=bn}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l63 lab=vss}
T {drives one NAND input} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M16 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l64 lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l65 lab=bn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=vdd}
T {twice the nfet} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M17 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l68 lab=outp}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=bp}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l71 lab=vss}
T {matched to M15} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M18 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l72 lab=outp}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l73 lab=bp}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l75 lab=vdd}
T {matched to M16} 1290 300 0 0 0.2 0.2 {layer=8}
