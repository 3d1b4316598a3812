v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_buffer} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=clk_cmp}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=clk_enc}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=c1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {about 9 fF on the clock pin} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP1 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l4 lab=c1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 220 130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vdd}
T {twice the nfet for equal edges} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN2 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l8 lab=c2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l9 lab=c1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l11 lab=vss}
T {fanout of four} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MP2 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l12 lab=c2}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13 lab=c1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 220 480 0 1 {name=l15 lab=vdd}
T {twice the nfet} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MN3 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l16 lab=c3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l17 lab=c2}
C {devices/lab_pin.sym} 220 670 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 220 640 0 1 {name=l19 lab=vss}
T {fanout of four} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP3 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l20 lab=c3}
C {devices/lab_pin.sym} 180 800 0 0 {name=l21 lab=c2}
C {devices/lab_pin.sym} 220 770 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l23 lab=vdd}
T {wide so that the last stage switches fast} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MN4 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l24 lab=clk_cmp}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 lab=c3}
C {devices/lab_pin.sym} 220 990 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 lab=vss}
T {19 latch clocks and 120 fF of wire, about 0.32 pF} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MP4 L=0.15 W=180 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 nrd=0.001611 nrs=0.001611 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l28 lab=clk_cmp}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 lab=c3}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 lab=vdd}
T {three times the nfet, rise near 40 ps at tt} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=ME1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l32 lab=e1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=c1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
T {light extra load on c1} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MQ1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l36 lab=e1}
C {devices/lab_pin.sym} 680 160 0 0 {name=l37 lab=c1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 720 160 0 1 {name=l39 lab=vdd}
T {twice the nfet} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=ME2 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l40 lab=clk_enc}
C {devices/lab_pin.sym} 680 320 0 0 {name=l41 lab=e1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 320 0 1 {name=l43 lab=vss}
T {50 fF of clock pin and wire} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MQ2 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l44 lab=clk_enc}
C {devices/lab_pin.sym} 680 480 0 0 {name=l45 lab=e1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 720 480 0 1 {name=l47 lab=vdd}
T {twice the nfet} 790 460 0 0 0.2 0.2 {layer=8}
