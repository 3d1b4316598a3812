Headroom of folder tails and midpoint follower over a 110% input
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.param ramp_from=-0.55 ramp_to=0.55 ramp_time=4u

* one-finger replicas of the fine core's tails, common-gate devices and DC sources
* The extracted fine core renumbers its devices, so Vdsat is read from a replica held
* at the same terminal voltages; the senses load nothing. The nets are those of the
* extraction (xfa_tp0 for xfa.tp0), so this deck needs the drawn fine core.
.subckt tail_replica drain gate
ed d 0 drain 0 1
eg g 0 gate 0 1
xm d g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt cascode_replica drain gate source
ed d 0 drain 0 1
eg g 0 gate 0 1
es s 0 source 0 1
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
.subckt source_replica drain gate supply
ed d 0 drain 0 1
eg g 0 gate 0 1
es s 0 supply 0 1
xm d g s s sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

xrt_fa_0p xdut.xcore.xfa_tp0 xdut.xcore.xfa_vbt tail_replica
xrt_fa_0n xdut.xcore.xfa_tn0 xdut.xcore.xfa_vbt tail_replica
xrt_fa_1p xdut.xcore.xfa_tp1 xdut.xcore.xfa_vbt tail_replica
xrt_fa_1n xdut.xcore.xfa_tn1 xdut.xcore.xfa_vbt tail_replica
xrt_fa_2p xdut.xcore.xfa_tp2 xdut.xcore.xfa_vbt tail_replica
xrt_fa_2n xdut.xcore.xfa_tn2 xdut.xcore.xfa_vbt tail_replica
xrt_fa_3p xdut.xcore.xfa_tp3 xdut.xcore.xfa_vbt tail_replica
xrt_fa_3n xdut.xcore.xfa_tn3 xdut.xcore.xfa_vbt tail_replica
xrt_fa_4p xdut.xcore.xfa_tp4 xdut.xcore.xfa_vbt tail_replica
xrt_fa_4n xdut.xcore.xfa_tn4 xdut.xcore.xfa_vbt tail_replica
xrt_fa_5p xdut.xcore.xfa_tp5 xdut.xcore.xfa_vbt tail_replica
xrt_fa_5n xdut.xcore.xfa_tn5 xdut.xcore.xfa_vbt tail_replica
xrt_fa_6p xdut.xcore.xfa_tp6 xdut.xcore.xfa_vbt tail_replica
xrt_fa_6n xdut.xcore.xfa_tn6 xdut.xcore.xfa_vbt tail_replica
xrt_fb_0p xdut.xcore.xfb_tp0 xdut.xcore.xfb_vbt tail_replica
xrt_fb_0n xdut.xcore.xfb_tn0 xdut.xcore.xfb_vbt tail_replica
xrt_fb_1p xdut.xcore.xfb_tp1 xdut.xcore.xfb_vbt tail_replica
xrt_fb_1n xdut.xcore.xfb_tn1 xdut.xcore.xfb_vbt tail_replica
xrt_fb_2p xdut.xcore.xfb_tp2 xdut.xcore.xfb_vbt tail_replica
xrt_fb_2n xdut.xcore.xfb_tn2 xdut.xcore.xfb_vbt tail_replica
xrt_fb_3p xdut.xcore.xfb_tp3 xdut.xcore.xfb_vbt tail_replica
xrt_fb_3n xdut.xcore.xfb_tn3 xdut.xcore.xfb_vbt tail_replica
xrt_fb_4p xdut.xcore.xfb_tp4 xdut.xcore.xfb_vbt tail_replica
xrt_fb_4n xdut.xcore.xfb_tn4 xdut.xcore.xfb_vbt tail_replica
xrt_fb_5p xdut.xcore.xfb_tp5 xdut.xcore.xfb_vbt tail_replica
xrt_fb_5n xdut.xcore.xfb_tn5 xdut.xcore.xfb_vbt tail_replica
xrt_fb_6p xdut.xcore.xfb_tp6 xdut.xcore.xfb_vbt tail_replica
xrt_fb_6n xdut.xcore.xfb_tn6 xdut.xcore.xfb_vbt tail_replica
xrt_fc_0p xdut.xcore.xfc_tp0 xdut.xcore.xfc_vbt tail_replica
xrt_fc_0n xdut.xcore.xfc_tn0 xdut.xcore.xfc_vbt tail_replica
xrt_fc_1p xdut.xcore.xfc_tp1 xdut.xcore.xfc_vbt tail_replica
xrt_fc_1n xdut.xcore.xfc_tn1 xdut.xcore.xfc_vbt tail_replica
xrt_fc_2p xdut.xcore.xfc_tp2 xdut.xcore.xfc_vbt tail_replica
xrt_fc_2n xdut.xcore.xfc_tn2 xdut.xcore.xfc_vbt tail_replica
xrt_fc_3p xdut.xcore.xfc_tp3 xdut.xcore.xfc_vbt tail_replica
xrt_fc_3n xdut.xcore.xfc_tn3 xdut.xcore.xfc_vbt tail_replica
xrt_fc_4p xdut.xcore.xfc_tp4 xdut.xcore.xfc_vbt tail_replica
xrt_fc_4n xdut.xcore.xfc_tn4 xdut.xcore.xfc_vbt tail_replica
xrt_fc_5p xdut.xcore.xfc_tp5 xdut.xcore.xfc_vbt tail_replica
xrt_fc_5n xdut.xcore.xfc_tn5 xdut.xcore.xfc_vbt tail_replica
xrt_fc_6p xdut.xcore.xfc_tp6 xdut.xcore.xfc_vbt tail_replica
xrt_fc_6n xdut.xcore.xfc_tn6 xdut.xcore.xfc_vbt tail_replica
xrt_fd_0p xdut.xcore.xfd_tp0 xdut.xcore.xfd_vbt tail_replica
xrt_fd_0n xdut.xcore.xfd_tn0 xdut.xcore.xfd_vbt tail_replica
xrt_fd_1p xdut.xcore.xfd_tp1 xdut.xcore.xfd_vbt tail_replica
xrt_fd_1n xdut.xcore.xfd_tn1 xdut.xcore.xfd_vbt tail_replica
xrt_fd_2p xdut.xcore.xfd_tp2 xdut.xcore.xfd_vbt tail_replica
xrt_fd_2n xdut.xcore.xfd_tn2 xdut.xcore.xfd_vbt tail_replica
xrt_fd_3p xdut.xcore.xfd_tp3 xdut.xcore.xfd_vbt tail_replica
xrt_fd_3n xdut.xcore.xfd_tn3 xdut.xcore.xfd_vbt tail_replica
xrt_fd_4p xdut.xcore.xfd_tp4 xdut.xcore.xfd_vbt tail_replica
xrt_fd_4n xdut.xcore.xfd_tn4 xdut.xcore.xfd_vbt tail_replica
xrt_fd_5p xdut.xcore.xfd_tp5 xdut.xcore.xfd_vbt tail_replica
xrt_fd_5n xdut.xcore.xfd_tn5 xdut.xcore.xfd_vbt tail_replica
xrt_fd_6p xdut.xcore.xfd_tp6 xdut.xcore.xfd_vbt tail_replica
xrt_fd_6n xdut.xcore.xfd_tn6 xdut.xcore.xfd_vbt tail_replica
xrc_fa_p xdut.xcore.fap xdut.xcore.xfa_vcg xdut.xcore.xfa_xp cascode_replica
xrs_fa_p xdut.xcore.xfa_xp xdut.xcore.xfa_vbp vdd source_replica
xrc_fa_n xdut.xcore.fan xdut.xcore.xfa_vcg xdut.xcore.xfa_xn cascode_replica
xrs_fa_n xdut.xcore.xfa_xn xdut.xcore.xfa_vbp vdd source_replica
xrc_fb_p xdut.xcore.fbp xdut.xcore.xfb_vcg xdut.xcore.xfb_xp cascode_replica
xrs_fb_p xdut.xcore.xfb_xp xdut.xcore.xfb_vbp vdd source_replica
xrc_fb_n xdut.xcore.fbn xdut.xcore.xfb_vcg xdut.xcore.xfb_xn cascode_replica
xrs_fb_n xdut.xcore.xfb_xn xdut.xcore.xfb_vbp vdd source_replica
xrc_fc_p xdut.xcore.fcp xdut.xcore.xfc_vcg xdut.xcore.xfc_xp cascode_replica
xrs_fc_p xdut.xcore.xfc_xp xdut.xcore.xfc_vbp vdd source_replica
xrc_fc_n xdut.xcore.fcn xdut.xcore.xfc_vcg xdut.xcore.xfc_xn cascode_replica
xrs_fc_n xdut.xcore.xfc_xn xdut.xcore.xfc_vbp vdd source_replica
xrc_fd_p xdut.xcore.fdp xdut.xcore.xfd_vcg xdut.xcore.xfd_xp cascode_replica
xrs_fd_p xdut.xcore.xfd_xp xdut.xcore.xfd_vbp vdd source_replica
xrc_fd_n xdut.xcore.fdn xdut.xcore.xfd_vcg xdut.xcore.xfd_xn cascode_replica
xrs_fd_n xdut.xcore.xfd_xn xdut.xcore.xfd_vbp vdd source_replica
.control
set num_threads=1

* save Vds and Vdsat of every folder tail, common-gate device and DC source
* (their replicas), trim source and sink, and follower device
foreach folder fa fb fc fd
  foreach tail 0p 0n 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n 6p 6n
    save @m.xrt_{$folder}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vds]
    save @m.xrt_{$folder}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
save @m.xdut.xfollow.xmf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfollow.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollow.xmr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfollow.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xfollow.xmp4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfollow.xmp4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfollow.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfollow.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xfollow.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfollow.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
foreach folder fa fb fc fd
  foreach side p n
    save @m.xrc_{$folder}_{$side}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrc_{$folder}_{$side}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xrs_{$folder}_{$side}.xm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrs_{$folder}_{$side}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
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
      let margin = vecmin(@m.xrt_{$folder}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xrt_{$folder}_{$tail}.xm.msky130_fd_pr__nfet_01v8[vdsat])
      if margin lt tail_worst
        let tail_worst = margin
      end
    end
  end
  foreach folder fa fb fc fd
    foreach side p n
      let margin = vecmin(@m.xrc_{$folder}_{$side}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrc_{$folder}_{$side}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if margin lt cascode_worst
        let cascode_worst = margin
      end
      let margin = vecmin(abs(@m.xrs_{$folder}_{$side}.xm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrs_{$folder}_{$side}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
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
