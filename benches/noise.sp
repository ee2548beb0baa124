* ---------------------------------------------------------------------------
* noise  input-referred preamp noise over the decision window
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
vinp    sp   0    dc 0.32 ac 1
vinn    sn   0    dc 0.32
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f
ven     en   0    0

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f

* This is an estimate: ngspice has no periodic noise analysis and its devices are
* silent in transient. The preamp output noise is referred to INP and integrated
* from 10 kHz to 1/(2 Tw), the noise bandwidth of a Tw = 2 ns decision window in
* which the latch integrates the injected current.
* The noise analysis's own operating point needs more than ngspice's default
* 100 iterations at the cold corners (op and ac converge within them); with
* fewer it falls back to a transient op, and the figure moves by up to 1.5 %.
.options klu=0 itl1=1000
.control
noise v(xcore.op, xcore.on) vinp dec 40 10k 250meg
setplot noise2
let noise_mv_rms = 1000*inoise_total
print noise_mv_rms
.endc
.end
