v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_ladder} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=r0}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=r1}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=r2}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=r3}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=r4}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=r5}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=r6}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=r7}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=r8}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=r9}
C {devices/iopin.sym} -200 440 0 0 {name=p11 lab=r10}
C {devices/iopin.sym} -200 480 0 0 {name=p12 lab=r11}
C {devices/iopin.sym} -200 520 0 0 {name=p13 lab=r12}
C {devices/iopin.sym} -200 560 0 0 {name=p14 lab=r13}
C {devices/iopin.sym} -200 600 0 0 {name=p15 lab=r14}
C {devices/iopin.sym} -200 640 0 0 {name=p16 lab=r15}
C {devices/iopin.sym} -200 680 0 0 {name=p17 lab=r16}
C {devices/iopin.sym} -200 720 0 0 {name=p18 lab=r17}
C {devices/iopin.sym} -200 760 0 0 {name=p19 lab=r18}
C {devices/iopin.sym} -200 800 0 0 {name=p20 lab=r19}
C {devices/iopin.sym} -200 840 0 0 {name=p21 lab=r20}
C {devices/iopin.sym} -200 880 0 0 {name=p22 lab=r21}
C {devices/iopin.sym} -200 920 0 0 {name=p23 lab=r22}
C {devices/iopin.sym} -200 960 0 0 {name=p24 lab=r23}
C {devices/iopin.sym} -200 1000 0 0 {name=p25 lab=r24}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R0 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 lab=r1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 lab=r0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=R1 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l3 lab=r2}
C {devices/lab_pin.sym} 200 190 0 0 {name=l4 lab=r1}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R2 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l6 lab=r3}
C {devices/lab_pin.sym} 200 350 0 0 {name=l7 lab=r2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l8 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R3 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l9 lab=r4}
C {devices/lab_pin.sym} 200 510 0 0 {name=l10 lab=r3}
C {devices/lab_pin.sym} 180 480 0 0 {name=l11 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=R4 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l12 lab=r5}
C {devices/lab_pin.sym} 200 670 0 0 {name=l13 lab=r4}
C {devices/lab_pin.sym} 180 640 0 0 {name=l14 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R5 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l15 lab=r6}
C {devices/lab_pin.sym} 200 830 0 0 {name=l16 lab=r5}
C {devices/lab_pin.sym} 180 800 0 0 {name=l17 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R6 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l18 lab=r7}
C {devices/lab_pin.sym} 200 990 0 0 {name=l19 lab=r6}
C {devices/lab_pin.sym} 180 960 0 0 {name=l20 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 1120 0 0 {name=R7 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l21 lab=r8}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l22 lab=r7}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l23 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l24 lab=r9}
C {devices/lab_pin.sym} 700 30 0 0 {name=l25 lab=r8}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R9 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l27 lab=r10}
C {devices/lab_pin.sym} 700 190 0 0 {name=l28 lab=r9}
C {devices/lab_pin.sym} 680 160 0 0 {name=l29 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R10 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l30 lab=r11}
C {devices/lab_pin.sym} 700 350 0 0 {name=l31 lab=r10}
C {devices/lab_pin.sym} 680 320 0 0 {name=l32 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R11 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 0 {name=l33 lab=r12}
C {devices/lab_pin.sym} 700 510 0 0 {name=l34 lab=r11}
C {devices/lab_pin.sym} 680 480 0 0 {name=l35 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=R12 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 0 {name=l36 lab=r13}
C {devices/lab_pin.sym} 700 670 0 0 {name=l37 lab=r12}
C {devices/lab_pin.sym} 680 640 0 0 {name=l38 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R13 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l39 lab=r14}
C {devices/lab_pin.sym} 700 830 0 0 {name=l40 lab=r13}
C {devices/lab_pin.sym} 680 800 0 0 {name=l41 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=R14 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 930 0 0 {name=l42 lab=r15}
C {devices/lab_pin.sym} 700 990 0 0 {name=l43 lab=r14}
C {devices/lab_pin.sym} 680 960 0 0 {name=l44 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 1120 0 0 {name=R15 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l45 lab=r16}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l46 lab=r15}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l47 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R16 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l48 lab=r17}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l49 lab=r16}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 160 0 0 {name=R17 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l51 lab=r18}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l52 lab=r17}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l53 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=R18 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l54 lab=r19}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l55 lab=r18}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l56 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=R19 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l57 lab=r20}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l58 lab=r19}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l59 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 640 0 0 {name=R20 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l60 lab=r21}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l61 lab=r20}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l62 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R21 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l63 lab=r22}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l64 lab=r21}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l65 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 960 0 0 {name=R22 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l66 lab=r23}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l67 lab=r22}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l68 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=R23 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l69 lab=r24}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l70 lab=r23}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l71 lab=vss}
T {380 ohm with its heads, 31.25 mV at 82.5 uA, 5.73 um wide for matching} 1290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RD0 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l72 lab=r0}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l73 lab=r0}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l74 lab=vss}
T {end dummy} 1790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 160 0 0 {name=RD1 W=5.73 L=5.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l75 lab=r24}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l76 lab=r24}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l77 lab=vss}
T {end dummy} 1790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 320 0 0 {name=C0 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l78 lab=r0}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l79 lab=vss}
T {tap 0: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 480 0 0 {name=C1 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l80 lab=r1}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l81 lab=vss}
T {tap 1: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 640 0 0 {name=C2 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l82 lab=r2}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l83 lab=vss}
T {tap 2: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 800 0 0 {name=C3 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l84 lab=r3}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l85 lab=vss}
T {tap 3: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 960 0 0 {name=C4 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l86 lab=r4}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l87 lab=vss}
T {tap 4: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1120 0 0 {name=C5 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1700 1090 0 0 {name=l88 lab=r5}
C {devices/lab_pin.sym} 1700 1150 0 0 {name=l89 lab=vss}
T {tap 5: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 1790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C6 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l90 lab=r6}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l91 lab=vss}
T {tap 6: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 160 0 0 {name=C7 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=2}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l92 lab=r7}
C {devices/lab_pin.sym} 2200 190 0 0 {name=l93 lab=vss}
T {tap 7: 2 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 320 0 0 {name=C8 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=2}
C {devices/lab_pin.sym} 2200 290 0 0 {name=l94 lab=r8}
C {devices/lab_pin.sym} 2200 350 0 0 {name=l95 lab=vss}
T {tap 8: 2 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 480 0 0 {name=C9 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=3}
C {devices/lab_pin.sym} 2200 450 0 0 {name=l96 lab=r9}
C {devices/lab_pin.sym} 2200 510 0 0 {name=l97 lab=vss}
T {tap 9: 3 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 640 0 0 {name=C10 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=4}
C {devices/lab_pin.sym} 2200 610 0 0 {name=l98 lab=r10}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l99 lab=vss}
T {tap 10: 4 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=C11 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=5}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l100 lab=r11}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l101 lab=vss}
T {tap 11: 5 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 960 0 0 {name=C12 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=7}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l102 lab=r12}
C {devices/lab_pin.sym} 2200 990 0 0 {name=l103 lab=vss}
T {tap 12: 7 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1120 0 0 {name=C13 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=5}
C {devices/lab_pin.sym} 2200 1090 0 0 {name=l104 lab=r13}
C {devices/lab_pin.sym} 2200 1150 0 0 {name=l105 lab=vss}
T {tap 13: 5 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C14 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=4}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l106 lab=r14}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l107 lab=vss}
T {tap 14: 4 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 160 0 0 {name=C15 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=3}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l108 lab=r15}
C {devices/lab_pin.sym} 2700 190 0 0 {name=l109 lab=vss}
T {tap 15: 3 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 320 0 0 {name=C16 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=2}
C {devices/lab_pin.sym} 2700 290 0 0 {name=l110 lab=r16}
C {devices/lab_pin.sym} 2700 350 0 0 {name=l111 lab=vss}
T {tap 16: 2 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 480 0 0 {name=C17 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=2}
C {devices/lab_pin.sym} 2700 450 0 0 {name=l112 lab=r17}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l113 lab=vss}
T {tap 17: 2 units of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 640 0 0 {name=C18 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2700 610 0 0 {name=l114 lab=r18}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l115 lab=vss}
T {tap 18: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 800 0 0 {name=C19 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l116 lab=r19}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l117 lab=vss}
T {tap 19: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 960 0 0 {name=C20 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l118 lab=r20}
C {devices/lab_pin.sym} 2700 990 0 0 {name=l119 lab=vss}
T {tap 20: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1120 0 0 {name=C21 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2700 1090 0 0 {name=l120 lab=r21}
C {devices/lab_pin.sym} 2700 1150 0 0 {name=l121 lab=vss}
T {tap 21: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 2790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C22 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l122 lab=r22}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l123 lab=vss}
T {tap 22: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 3290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 160 0 0 {name=C23 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l124 lab=r23}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l125 lab=vss}
T {tap 23: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 3290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 320 0 0 {name=C24 W=20 L=20 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l126 lab=r24}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l127 lab=vss}
T {tap 24: one unit of 0.8 pF against the quads' kickback, most at mid, where the full-slope error was largest} 3290 300 0 0 0.2 0.2 {layer=8}
