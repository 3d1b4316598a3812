v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_ladder} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=fap}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=fan}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=fbp}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=fbn}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=fcp}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=fcn}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=fdp}
C {devices/iopin.sym} -200 320 0 0 {name=p8 lab=fdn}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=s0p}
C {devices/iopin.sym} -200 400 0 0 {name=p10 lab=s0n}
C {devices/iopin.sym} -200 440 0 0 {name=p11 lab=s1p}
C {devices/iopin.sym} -200 480 0 0 {name=p12 lab=s1n}
C {devices/iopin.sym} -200 520 0 0 {name=p13 lab=s2p}
C {devices/iopin.sym} -200 560 0 0 {name=p14 lab=s2n}
C {devices/iopin.sym} -200 600 0 0 {name=p15 lab=s3p}
C {devices/iopin.sym} -200 640 0 0 {name=p16 lab=s3n}
C {devices/iopin.sym} -200 680 0 0 {name=p17 lab=s4p}
C {devices/iopin.sym} -200 720 0 0 {name=p18 lab=s4n}
C {devices/iopin.sym} -200 760 0 0 {name=p19 lab=s5p}
C {devices/iopin.sym} -200 800 0 0 {name=p20 lab=s5n}
C {devices/iopin.sym} -200 840 0 0 {name=p21 lab=s6p}
C {devices/iopin.sym} -200 880 0 0 {name=p22 lab=s6n}
C {devices/iopin.sym} -200 920 0 0 {name=p23 lab=s7p}
C {devices/iopin.sym} -200 960 0 0 {name=p24 lab=s7n}
C {devices/iopin.sym} -200 1000 0 0 {name=p25 lab=s8p}
C {devices/iopin.sym} -200 1040 0 0 {name=p26 lab=s8n}
C {devices/iopin.sym} -200 1080 0 0 {name=p27 lab=s9p}
C {devices/iopin.sym} -200 1120 0 0 {name=p28 lab=s9n}
C {devices/iopin.sym} -200 1160 0 0 {name=p29 lab=s10p}
C {devices/iopin.sym} -200 1200 0 0 {name=p30 lab=s10n}
C {devices/iopin.sym} -200 1240 0 0 {name=p31 lab=s11p}
C {devices/iopin.sym} -200 1280 0 0 {name=p32 lab=s11n}
C {devices/iopin.sym} -200 1320 0 0 {name=p33 lab=s12p}
C {devices/iopin.sym} -200 1360 0 0 {name=p34 lab=s12n}
C {devices/iopin.sym} -200 1400 0 0 {name=p35 lab=s13p}
C {devices/iopin.sym} -200 1440 0 0 {name=p36 lab=s13n}
C {devices/iopin.sym} -200 1480 0 0 {name=p37 lab=s14p}
C {devices/iopin.sym} -200 1520 0 0 {name=p38 lab=s14n}
C {devices/iopin.sym} -200 1560 0 0 {name=p39 lab=s15p}
C {devices/iopin.sym} -200 1600 0 0 {name=p40 lab=s15n}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R0P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 lab=fap}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 lab=t1p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vss}
T {260 ohm, four between folder outputs} 290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=R1P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l3 lab=t1p}
C {devices/lab_pin.sym} 200 190 0 0 {name=l4 lab=s2p}
C {devices/lab_pin.sym} 180 160 0 0 {name=l5 lab=vss}
T {equal segment} 290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R2P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 290 0 0 {name=l6 lab=s2p}
C {devices/lab_pin.sym} 200 350 0 0 {name=l7 lab=t3p}
C {devices/lab_pin.sym} 180 320 0 0 {name=l8 lab=vss}
T {equal segment} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R3P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l9 lab=t3p}
C {devices/lab_pin.sym} 200 510 0 0 {name=l10 lab=fbp}
C {devices/lab_pin.sym} 180 480 0 0 {name=l11 lab=vss}
T {equal segment} 290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=R4P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l12 lab=fbp}
C {devices/lab_pin.sym} 200 670 0 0 {name=l13 lab=t5p}
C {devices/lab_pin.sym} 180 640 0 0 {name=l14 lab=vss}
T {equal segment} 290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R5P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l15 lab=t5p}
C {devices/lab_pin.sym} 200 830 0 0 {name=l16 lab=s6p}
C {devices/lab_pin.sym} 180 800 0 0 {name=l17 lab=vss}
T {equal segment} 290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R6P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l18 lab=s6p}
C {devices/lab_pin.sym} 200 990 0 0 {name=l19 lab=t7p}
C {devices/lab_pin.sym} 180 960 0 0 {name=l20 lab=vss}
T {equal segment} 290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 200 1120 0 0 {name=R7P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l21 lab=t7p}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l22 lab=fcp}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l23 lab=vss}
T {equal segment} 290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l24 lab=fcp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l25 lab=t9p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=vss}
T {equal segment} 790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R9P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l27 lab=t9p}
C {devices/lab_pin.sym} 700 190 0 0 {name=l28 lab=s10p}
C {devices/lab_pin.sym} 680 160 0 0 {name=l29 lab=vss}
T {equal segment} 790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R10P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l30 lab=s10p}
C {devices/lab_pin.sym} 700 350 0 0 {name=l31 lab=t11p}
C {devices/lab_pin.sym} 680 320 0 0 {name=l32 lab=vss}
T {equal segment} 790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R11P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 0 {name=l33 lab=t11p}
C {devices/lab_pin.sym} 700 510 0 0 {name=l34 lab=fdp}
C {devices/lab_pin.sym} 680 480 0 0 {name=l35 lab=vss}
T {equal segment} 790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=R12P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 0 {name=l36 lab=fdp}
C {devices/lab_pin.sym} 700 670 0 0 {name=l37 lab=t13p}
C {devices/lab_pin.sym} 680 640 0 0 {name=l38 lab=vss}
T {equal segment} 790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R13P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l39 lab=t13p}
C {devices/lab_pin.sym} 700 830 0 0 {name=l40 lab=s14p}
C {devices/lab_pin.sym} 680 800 0 0 {name=l41 lab=vss}
T {equal segment} 790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=R14P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 930 0 0 {name=l42 lab=s14p}
C {devices/lab_pin.sym} 700 990 0 0 {name=l43 lab=t15p}
C {devices/lab_pin.sym} 680 960 0 0 {name=l44 lab=vss}
T {equal segment} 790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 1120 0 0 {name=R15P W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l45 lab=t15p}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l46 lab=fan}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l47 lab=vss}
T {equal segment} 790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R0N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l48 lab=fan}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l49 lab=t1n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=vss}
T {equal segment} 1290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 160 0 0 {name=R1N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l51 lab=t1n}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l52 lab=s2n}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l53 lab=vss}
T {equal segment} 1290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=R2N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l54 lab=s2n}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l55 lab=t3n}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l56 lab=vss}
T {equal segment} 1290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=R3N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l57 lab=t3n}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l58 lab=fbn}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l59 lab=vss}
T {equal segment} 1290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 640 0 0 {name=R4N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l60 lab=fbn}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l61 lab=t5n}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l62 lab=vss}
T {equal segment} 1290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R5N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l63 lab=t5n}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l64 lab=s6n}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l65 lab=vss}
T {equal segment} 1290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 960 0 0 {name=R6N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l66 lab=s6n}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l67 lab=t7n}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l68 lab=vss}
T {equal segment} 1290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=R7N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l69 lab=t7n}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l70 lab=fcn}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l71 lab=vss}
T {equal segment} 1290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R8N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l72 lab=fcn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l73 lab=t9n}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l74 lab=vss}
T {equal segment} 1790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 160 0 0 {name=R9N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l75 lab=t9n}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l76 lab=s10n}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l77 lab=vss}
T {equal segment} 1790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 320 0 0 {name=R10N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l78 lab=s10n}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l79 lab=t11n}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l80 lab=vss}
T {equal segment} 1790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 480 0 0 {name=R11N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l81 lab=t11n}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l82 lab=fdn}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l83 lab=vss}
T {equal segment} 1790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 640 0 0 {name=R12N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l84 lab=fdn}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l85 lab=t13n}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l86 lab=vss}
T {equal segment} 1790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 800 0 0 {name=R13N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l87 lab=t13n}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l88 lab=s14n}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l89 lab=vss}
T {equal segment} 1790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 960 0 0 {name=R14N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l90 lab=s14n}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l91 lab=t15n}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l92 lab=vss}
T {equal segment} 1790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1700 1120 0 0 {name=R15N W=5.73 L=3.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1090 0 0 {name=l93 lab=t15n}
C {devices/lab_pin.sym} 1700 1150 0 0 {name=l94 lab=fap}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l95 lab=vss}
T {equal segment} 1790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RS0P W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l96 lab=fap}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l97 lab=s0p}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l98 lab=vss}
T {540 ohm, delay matched to the middle taps} 2290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 160 0 0 {name=RS0N W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l99 lab=fan}
C {devices/lab_pin.sym} 2200 190 0 0 {name=l100 lab=s0n}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l101 lab=vss}
T {as RS0P} 2290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 320 0 0 {name=RS1P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 290 0 0 {name=l102 lab=t1p}
C {devices/lab_pin.sym} 2200 350 0 0 {name=l103 lab=s1p}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l104 lab=vss}
T {140 ohm, delay matched to the middle taps} 2290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 480 0 0 {name=RS1N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 450 0 0 {name=l105 lab=t1n}
C {devices/lab_pin.sym} 2200 510 0 0 {name=l106 lab=s1n}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l107 lab=vss}
T {as RS1P} 2290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 640 0 0 {name=RS3P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 610 0 0 {name=l108 lab=t3p}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l109 lab=s3p}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l110 lab=vss}
T {as RS1P} 2290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 800 0 0 {name=RS3N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l111 lab=t3n}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l112 lab=s3n}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l113 lab=vss}
T {as RS1P} 2290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 960 0 0 {name=RS4P W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l114 lab=fbp}
C {devices/lab_pin.sym} 2200 990 0 0 {name=l115 lab=s4p}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l116 lab=vss}
T {as RS0P} 2290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2200 1120 0 0 {name=RS4N W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1090 0 0 {name=l117 lab=fbn}
C {devices/lab_pin.sym} 2200 1150 0 0 {name=l118 lab=s4n}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=l119 lab=vss}
T {as RS0P} 2290 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RS5P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l120 lab=t5p}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l121 lab=s5p}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l122 lab=vss}
T {as RS1P} 2790 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 160 0 0 {name=RS5N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l123 lab=t5n}
C {devices/lab_pin.sym} 2700 190 0 0 {name=l124 lab=s5n}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l125 lab=vss}
T {as RS1P} 2790 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 320 0 0 {name=RS7P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 290 0 0 {name=l126 lab=t7p}
C {devices/lab_pin.sym} 2700 350 0 0 {name=l127 lab=s7p}
C {devices/lab_pin.sym} 2680 320 0 0 {name=l128 lab=vss}
T {as RS1P} 2790 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 480 0 0 {name=RS7N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 450 0 0 {name=l129 lab=t7n}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l130 lab=s7n}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l131 lab=vss}
T {as RS1P} 2790 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 640 0 0 {name=RS8P W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 610 0 0 {name=l132 lab=fcp}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l133 lab=s8p}
C {devices/lab_pin.sym} 2680 640 0 0 {name=l134 lab=vss}
T {as RS0P} 2790 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 800 0 0 {name=RS8N W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l135 lab=fcn}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l136 lab=s8n}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l137 lab=vss}
T {as RS0P} 2790 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 960 0 0 {name=RS9P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l138 lab=t9p}
C {devices/lab_pin.sym} 2700 990 0 0 {name=l139 lab=s9p}
C {devices/lab_pin.sym} 2680 960 0 0 {name=l140 lab=vss}
T {as RS1P} 2790 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2700 1120 0 0 {name=RS9N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1090 0 0 {name=l141 lab=t9n}
C {devices/lab_pin.sym} 2700 1150 0 0 {name=l142 lab=s9n}
C {devices/lab_pin.sym} 2680 1120 0 0 {name=l143 lab=vss}
T {as RS1P} 2790 1100 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=RS11P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l144 lab=t11p}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l145 lab=s11p}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l146 lab=vss}
T {as RS1P} 3290 -20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 160 0 0 {name=RS11N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l147 lab=t11n}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l148 lab=s11n}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l149 lab=vss}
T {as RS1P} 3290 140 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 320 0 0 {name=RS12P W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l150 lab=fdp}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l151 lab=s12p}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l152 lab=vss}
T {as RS0P} 3290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 480 0 0 {name=RS12N W=5.73 L=8.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 450 0 0 {name=l153 lab=fdn}
C {devices/lab_pin.sym} 3200 510 0 0 {name=l154 lab=s12n}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l155 lab=vss}
T {as RS0P} 3290 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 640 0 0 {name=RS13P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l156 lab=t13p}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l157 lab=s13p}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l158 lab=vss}
T {as RS1P} 3290 620 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 800 0 0 {name=RS13N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l159 lab=t13n}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l160 lab=s13n}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l161 lab=vss}
T {as RS1P} 3290 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 960 0 0 {name=RS15P W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l162 lab=t15p}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l163 lab=s15p}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l164 lab=vss}
T {as RS1P} 3290 940 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 3200 1120 0 0 {name=RS15N W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1090 0 0 {name=l165 lab=t15n}
C {devices/lab_pin.sym} 3200 1150 0 0 {name=l166 lab=s15n}
C {devices/lab_pin.sym} 3180 1120 0 0 {name=l167 lab=vss}
T {as RS1P} 3290 1100 0 0 0.2 0.2 {layer=8}
