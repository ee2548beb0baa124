* ---------------------------------------------------------------------------
* preamp_op  preamp headroom and saturation margins
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
vcm     inp  0    0.32
rshort  inp  inn  1
ven     en   0    0

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f

.control
save all @m.xcore.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcore.xpre.xminp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xpre.xminn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcore.xpre.xmloadp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xpre.xmloadn.msky130_fd_pr__nfet_01v8[vdsat]
foreach cm 0.02 0.32 0.62
  alter vcm dc = $cm
  op
  let tail = v(vdd) - v(xcore.xpre.tail)
  let pairp = v(xcore.xpre.tail) - v(xcore.on)
  let pairn = v(xcore.xpre.tail) - v(xcore.op)
  let margin_tail_v = tail - abs(@m.xcore.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_pair_v = pairp - abs(@m.xcore.xpre.xminp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_load_v = v(xcore.op) - @m.xcore.xpre.xmloadp.msky130_fd_pr__nfet_01v8[vdsat]
  print margin_tail_v margin_pair_v margin_load_v
  if $cm = 0.62
    let tail_vsd_v = tail
    print tail_vsd_v
  end
  if $cm = 0.02
    let pair_vsd_v = pairp
    if pairn < pairp
      let pair_vsd_v = pairn
    end
    print pair_vsd_v
  end
  destroy op1
end
.endc
.end
