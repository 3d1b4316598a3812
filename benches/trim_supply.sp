Ladder current of the trim DAC against supply
.param code=8

* supply, reference current and trim pins that follow the supply
vdd vdd 0 {vdd}
iref vdd iref 20u
et0 trim0 0 vdd 0 {code % 2}
et1 trim1 0 vdd 0 {floor(code / 2) % 2}
et2 trim2 0 vdd 0 {floor(code / 4) % 2}
et3 trim3 0 vdd 0 {floor(code / 8) % 2}

* input held at the 1.0 V common mode through 50 ohm per side
vcm cm 0 1.0
rsp cm vinp 50
rsn cm vinn 50

* bias, trim, ladder and midpoint follower, with ammeters at the ladder ends
xbias vdd 0 iref vbn bias_gen
xtrim vdd 0 vbn trim0 trim1 trim2 trim3 isrc isnk trim_dac
vtop isrc r24 0
vbot r0 isnk 0
xladder 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 ref_ladder
xfollow vdd 0 vbn vinp vinn r12 cm_follower

.control
set num_threads=1

* Full scale is the drop from tap 4 to tap 20 times 64/32. The ladder current
* is the mean of the top and bottom currents, since the follower takes their
* difference at the midpoint.
foreach trim 0 8 15
  alterparam code = $trim
  reset
  let low = 1
  let high = 0
  foreach supply 1.62 1.8 1.98
    alter vdd dc = $supply
    op
    let ladder = (i(vtop) + i(vbot)) / 2
    let scale = 2 * (v(r20) - v(r4))
    let ladder_ua = 1e6 * ladder
    let top = v(r24)
    let bottom = v(r0)
    echo "trim_supply: code $trim at $supply V: ladder $&ladder_ua uA, full scale $&scale V, top $&top V, bottom $&bottom V"
    if ladder lt low
      let low = ladder
    end
    if ladder gt high
      let high = ladder
    end
  end
  let spread = 100 * (high - low) / low
  echo "ladder_spread_pct_code$trim = $&spread"
end
.endc
.end
