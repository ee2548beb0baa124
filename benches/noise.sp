* noise  input-referred comparator noise, .noise estimate (filled by benches/noise.py)
* ---------------------------------------------------------------------------
* This is the first deck of the command bench benches/noise.py, which fills the
* three @...@ fields below and runs it once a corner as run.sp in $SIGNOFF_DIR;
* the second deck, noise_gain.sp, measures the gain at the decision.
*
* This is a .noise estimate: ngspice has no periodic noise analysis and its
* devices are silent in transient. It is taken at the equalize phase's operating
* point (EN high, EQ high, EQB low, so PR low and both stage resets off), where
* preamp, preamp2, injection pair, latch and equalizer all conduct, across
* LP - LN, and gives the figure in two parts (benches/noise_shares.py):
*
* 1. The devices of the preamp, preamp2 and the bias cell drive OP, ON and
*    OP2, ON2 as the input does. Their noise is integrated from 10 kHz to
*    1/(2 Tw) = 250 MHz, Tw = 2 ns being the decision window, and referred to
*    INP by the static gain from INP to LP - LN (1 MHz). At the decision both
*    this noise and the input are carried by the larger transient gain, which
*    cancels.
* 2. The equalizer's, injection pair's, steering switches' and latch's noise
*    is sampled onto LP - LN when EQ releases, with the equalized node's full
*    bandwidth, and the latch then regenerates the sample as it does the
*    input's step. It is integrated to 400 GHz and referred to INP by the gain
*    at the decision (noise_gain.sp). Its channel noise is shown converged: to
*    800 GHz it rises by less than 1 %. (With the doubled equalizer, 200 GHz
*    to 400 GHz left a 1.1 % rise at sf_cold.) The models' terminal and body
*    resistors add a white floor across LP - LN above about 100 GHz that does
*    not converge below about 10 THz, where the models mean nothing; it is
*    counted to 400 GHz.
*
* The two parts add in power. The bench's own resistors are silent (noisy=0).
*
* The core is comparator_core as configured: drawn and extracted when its cell
* entry names a layout, its schematic with --schematic. A static EN would turn
* EQ off inside the core, so benches/noise.py flattens the core's subcircuit
* and holds EQ and EQB through comparator_core_eqports, a copy with those nets
* as undriven ports (tools/undriven_ports.py); EQB's flat name is in the table
* of benches/noise_shares.py. The extracted core carries its own wiring. The
* schematic comparator_core carries none on OP, ON, LP and LN (those wire
* estimates are in comparator_core_sch only), so with --schematic the figure
* is without that wiring; the inner-net estimates of sr_stage and eq_pulse stay.

* ------------------------------- models, cells ------------------------------
* models and corner ($SIGNOFF_HEADER)
.include @HEADER@
* comparator_core as configured ($SIGNOFF_NETLIST)
.include @NETLIST@
* comparator_core_eqports and the bias cell's schematic, written by noise.py
.include @CORE@

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg noisy=0
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
vinp    sp   0    dc 0.32 ac 1
vinn    sn   0    dc 0.32
rsp     sp   inp  1k noisy=0
rsn     sn   inn  1k noisy=0
clinep  inp  0    414f
clinen  inn  0    414f

* ------------------------------- equalize phase ----------------------------
ven     en   0    {vdd}
veq     eq   0    {vdd}
veqb    eqb  0    0

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eq dout doutb vdd 0 eqb comparator_core_eqports
cloadp  lp   0    10f
cloadn  ln   0    20f
cdout   dout 0    5f
cdoutb  doutb 0   5f

* The SR stage holds either state; start it in one.
.nodeset v(dout)=0 v(doutb)=1.8

* The noise analysis's own operating point needs more than ngspice's default
* 100 iterations at the cold corners (op and ac converge within them); with
* fewer it falls back to a transient op, and the figure moves by up to 1.5 %.
.options klu=0 itl1=1000
.control
set num_threads=1
* static gain from INP to LP - LN
ac dec 10 1meg 1meg
let gain_lp_ln = abs(v(lp) - v(ln))
print gain_lp_ln
set gain_value = "$&gain_lp_ln"
destroy all
* each device's total across LP - LN, for benches/noise_shares.py: the
* decision window with the static gain, the full band, twice its limit
noise v(lp, ln) vinp dec 40 10k 250meg 1
let gain_lp_ln = $gain_value
print all > noise_window.txt
destroy all
noise v(lp, ln) vinp dec 40 10k 400g 1
print all > noise_full.txt
destroy all
noise v(lp, ln) vinp dec 40 10k 800g 1
print all > noise_check.txt
.endc
.end
