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
* common modes: 0.006 V, the column's lowest (count 0 against the first trial),
* 0.32 V and 0.62 V, the top of the range at 1.8 V
vcm     inp  0    0.32
rshort  inp  inn  1
ven     en   0    0

* ------------------------------- core, cell by cell ------------------------
* as in comparator_core, the preamp loaded by preamp2 and the latch; the cells are named
* here so that their devices keep their schematic names when the core is
* simulated from its layout
xpre    inp inn vbp pr op on vdd 0 preamp
xpre2   op on vbp pr op2 on2 vdd 0 preamp2
xpulse  en eqo eqb enb pr vdd 0 eq_pulse
xlat    op2 on2 en enb eqo eqb lp ln vdd 0 eq_latch
xsr     lp ln en dout doutb vdd 0 sr_stage
cloadp  lp   0    10f
cloadn  ln   0    20f

.control
save all @m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpre.xminp.msky130_fd_pr__pfet_01v8[vdsat] @m.xpre.xminn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpre.xmloadp.msky130_fd_pr__nfet_01v8[vdsat] @m.xpre.xmloadn.msky130_fd_pr__nfet_01v8[vdsat]
foreach cm 0.006 0.32 0.62
  alter vcm dc = $cm
  op
  let tail = v(vdd) - v(xpre.tail)
  let pairp = v(xpre.tail) - v(on)
  let pairn = v(xpre.tail) - v(op)
  let margin_tail_v = tail - abs(@m.xpre.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_pair_v = pairp - abs(@m.xpre.xminp.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_load_v = v(op) - @m.xpre.xmloadp.msky130_fd_pr__nfet_01v8[vdsat]
  print margin_tail_v margin_pair_v margin_load_v
  if $cm = 0.62
    let tail_vsd_v = tail
    print tail_vsd_v
  end
* preamp2 sits at the preamp's output common mode at every input CM
  let tail2_vsd_v = v(vdd) - v(xpre2.tail)
  let pair2_vsd_v = v(xpre2.tail) - v(op2)
  if v(xpre2.tail) - v(on2) < pair2_vsd_v
    let pair2_vsd_v = v(xpre2.tail) - v(on2)
  end
  print tail2_vsd_v pair2_vsd_v
  if $cm = 0.006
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
