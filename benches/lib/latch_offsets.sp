* offsets of the 19 latch stages by bisection, inside .control once latch_common and latch_supply are set

* halve a 128 mV window around every latch's offset eight times, all 19 in each transient
setplot const
let latch_low = vector(19) * 0 - 64m
let latch_high = vector(19) * 0 + 64m
let latch_trial = vector(19) * 0
let latch_decided = vector(19) * 0
let latch_step = 0
while latch_step lt 8
  let latch_trial = (latch_low + latch_high) / 2
  let m = 0
  while m lt 19
    let latch_side = latch_common[m] + latch_trial[m] / 2
    alter vlp$&m dc = $&latch_side
    let latch_side = latch_common[m] - latch_trial[m] / 2
    alter vln$&m dc = $&latch_side
    let m = m + 1
  end
  tran 20p 1.5n

  * read each SR output 1.3 ns after the clock edge
  let latch_last = length(time) - 1
  let m = 0
  while m lt 19
    let latch_q = v(lq$&m)
    let latch_decided[m] = latch_q[latch_last] gt latch_supply / 2
    let m = m + 1
  end
  destroy
  let latch_high = latch_decided * latch_trial + (1 - latch_decided) * latch_high
  let latch_low = latch_decided * latch_low + (1 - latch_decided) * latch_trial
  let latch_step = latch_step + 1
end

* write the offsets, or a word where a window never left its end
echo "latch offset_v" > latch_offsets.dat
let m = 0
while m lt 19
  let latch_offset = (latch_low[m] + latch_high[m]) / 2
  if latch_low[m] lt -63m or latch_high[m] gt 63m
    echo "$&m out_of_range" >> latch_offsets.dat
    echo "latch $&m: offset beyond 64 mV"
  else
    echo "$&m $&latch_offset" >> latch_offsets.dat
  end
  let m = m + 1
end
