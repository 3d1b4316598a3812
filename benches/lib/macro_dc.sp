* front end for DC sweeps, pins to latch inputs
.include $ROOT/spice/safefold_front.spice

* supply, reference current and trim pins
vdd vdd 0 {vdd}
iref vdd iref 20u
vt0 trim0 0 {vdd * (code % 2)}
vt1 trim1 0 {vdd * (floor(code / 2) % 2)}
vt2 trim2 0 {vdd * (floor(code / 4) % 2)}
vt3 trim3 0 {vdd * (floor(code / 8) % 2)}

* differential input at 1.0 V common mode, 50 ohm per side
* The input is a slow ramp for transient sweeps; a dc sweep of vd sets it directly.
.param ramp_from=-0.65 ramp_to=0.65 ramp_time=10.4u
vd vd 0 pwl(0 {ramp_from} {ramp_time} {ramp_to})
bp sp 0 v = 1.0 + v(vd) / 2
bn sn 0 v = 1.0 - v(vd) / 2
rsp sp vinp 50
rsn sn vinn 50

xdut vdd 0 vinp vinn iref trim0 trim1 trim2 trim3
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n
+ pc0p pc0n pc1p pc1n pc2p pc2n safefold_front
