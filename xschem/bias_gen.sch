v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l0 lab=iref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vss}
T {0.625 uA/um at L = 1 um, low Vdsat for tail headroom at 1.62 V; L = 2 um bins stall Newton at -20 C} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=R1 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l4 lab=iref}
C {devices/lab_pin.sym} 200 190 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 lab=vss}
T {2.3 kohm isolates the diode from tail-gate kickback} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=C1 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 200 350 0 0 {name=l8 lab=vss}
T {0.8 pF with R1 filters clock feedthrough on the mirror gates} 290 300 0 0 0.2 0.2 {layer=8}
