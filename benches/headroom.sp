Headroom of folder tails and midpoint follower over a 110% input
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.param ramp_from=-0.55 ramp_to=0.55 ramp_time=4u
.control
set num_threads=1

* save Vds and Vdsat of every folder tail, common-gate device, DC source,
* trim source and sink, and follower device
foreach folder fa fb fc fd
  foreach tail 0p 0n 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n 6p 6n
    save @m.xdut.xcore.x{$folder}.xmt{$tail}.msky130_fd_pr__nfet_01v8[vds]
    save @m.xdut.xcore.x{$folder}.xmt{$tail}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
save @m.xdut.xfollow.xmf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfollow.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollow.xmr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfollow.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollow.xmp4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfollow.xmp4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfollow.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfollow.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfollow.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfollow.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
foreach folder fa fb fc fd
  foreach side p n
    save @m.xdut.xcore.x{$folder}.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.x{$folder}.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdut.xcore.x{$folder}.xms{$side}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x{$folder}.xms{$side}.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
save @m.xdut.xtrim.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtrim.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xtrim.xmck.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmck.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtrim.xmcj.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmcj.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtrim.xmk0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmk0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtrim.xmj0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtrim.xmj0.msky130_fd_pr__nfet_01v8[vdsat]
save v(xdut.r12) v(vinp) v(vinn)

* codes 8 and 15, input ramped slowly over 110% of full scale
* A DC sweep would solve a whole operating point at each point in signoff's
* HSPICE mode, so the input is a 4 us ramp and each point starts from the last.
let tail_worst = 10
let follower_worst = 10
let cascode_worst = 10
let source_worst = 10
let trim_worst = 10
let mid_worst = 0
foreach trim 8 15
  alterparam code=$trim
  reset
  tran 20n 4u 0 20n
  foreach folder fa fb fc fd
    foreach tail 0p 0n 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n 6p 6n
      let margin = vecmin(@m.xdut.xcore.x{$folder}.xmt{$tail}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x{$folder}.xmt{$tail}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin lt tail_worst
        let tail_worst = margin
      end
    end
  end
  foreach folder fa fb fc fd
    foreach side p n
      let margin = vecmin(@m.xdut.xcore.x{$folder}.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.x{$folder}.xmc{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if margin lt cascode_worst
        let cascode_worst = margin
      end
      let margin = vecmin(abs(@m.xdut.xcore.x{$folder}.xms{$side}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.x{$folder}.xms{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
      if margin lt source_worst
        let source_worst = margin
      end
    end
  end
  foreach device xmp2.msky130_fd_pr__pfet_01v8 xmck.msky130_fd_pr__nfet_01v8 xmcj.msky130_fd_pr__nfet_01v8 xmk0.msky130_fd_pr__nfet_01v8 xmj0.msky130_fd_pr__nfet_01v8
    let margin = vecmin(abs(@m.xdut.xtrim.{$device}[vds]) - abs(@m.xdut.xtrim.{$device}[vdsat]))
    if margin lt trim_worst
      let trim_worst = margin
    end
  end
  foreach device xmf.msky130_fd_pr__pfet_01v8_lvt xmr.msky130_fd_pr__pfet_01v8_lvt xmp4.msky130_fd_pr__pfet_01v8 xmp3.msky130_fd_pr__pfet_01v8 xmn1.msky130_fd_pr__nfet_01v8
    let margin = vecmin(abs(@m.xdut.xfollow.{$device}[vds]) - abs(@m.xdut.xfollow.{$device}[vdsat]))
    if margin lt follower_worst
      let follower_worst = margin
    end
  end
  let error = vecmax(abs(v(xdut.r12) - (v(vinp) + v(vinn)) / 2))
  if error gt mid_worst
    let mid_worst = error
  end
end

let tail_margin_mv = 1000 * tail_worst
let follower_margin_mv = 1000 * follower_worst
let mid_error_mv = 1000 * mid_worst
echo "tail_margin_mv = $&tail_margin_mv"
echo "follower_margin_mv = $&follower_margin_mv"
echo "mid_minus_cm_mv = $&mid_error_mv"
let cascode_margin_mv = 1000 * cascode_worst
let source_margin_mv = 1000 * source_worst
let trim_margin_mv = 1000 * trim_worst
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "trim_margin_mv = $&trim_margin_mv"
.endc
.end
