reference path at code 8
.param code=8
.param vd=0

* bench sources
vdd vdd 0 {vdd}
iref vdd iref 20u
vip sp 0 {1.0 + vd/2}
vin sn 0 {1.0 - vd/2}
rsp sp vinp 50
rsn sn vinn 50
vt0 trim0 0 {vdd*(code%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}

* reference path
xbias vdd 0 iref vbn bias_gen
xtrim vdd 0 vbn trim0 trim1 trim2 trim3 r24 r0 trim_dac
xlad 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 ref_ladder
xcm vdd 0 vbn vinp vinn r12 cm_follower

.control
set num_threads=1
op
let span = v(r24) - v(r0)
let fs = 2 * (v(r20) - v(r4))
let midcm = 1000 * (v(r12) - 1.0)
let top = v(r24)
let bot = v(r0)
let isrc = -i(vdd)
echo "span_v = $&span"
echo "full_scale_v = $&fs"
echo "mid_minus_cm_mv = $&midcm"
echo "top_v = $&top"
echo "bot_v = $&bot"
print v(xcm.g) v(xtrim.pd)
.endc
.end
