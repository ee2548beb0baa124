* noise_gain  decision gain from INP to LP - LN, transient (filled by benches/noise.py)
* ---------------------------------------------------------------------------
* The second deck of the command bench benches/noise.py, run after noise.sp in
* the same folder. Three copies of the core as configured, each with its own
* bias cell, line sources and loads, decide once after a -30 mV decision, with
* +0.5 mV, 0 and -0.5 mV at the input. All three share one time grid, so the
* zero-input run subtracts point by point: the release charge and the previous
* decision's memory cancel, and only what the input step builds is left.
*
* The gain at the decision is fitted by benches/noise_gain.py. Once EQ is off
* the latch's small-signal difference grows as v = A exp((t - t0)/tau) + B, t0
* being the release (EQ through VDD/2, as in the resolve bench): preamp2's
* steady current through the injection pair ramps it while the latch
* regenerates. A, the growing mode's amplitude at release, is what the ramp
* alone has built by t0 + tau, when regeneration takes over; the fit takes it
* from EQ below VDD/10 over two time constants, inside the range where the two
* signs still agree within 1 %. A noise sample left on LP - LN at release grows
* from there at the same rate, so it and the input reach the decision alike
* when the sample equals A: A per volt of input refers it to INP. LP - LN read
* at t0 + tau would credit the input with a time constant of regeneration that
* the sample gets too, and read up to e (2.7) times high. The equalizer is not quite
* off at t0; were the sample frozen as EQ starts to fall (0.9 VDD, eq_fall_ps
* before t0), the gain would be exp(eq_fall_ps/tau) lower.

* ------------------------------- models, cells ------------------------------
* models and corner ($SIGNOFF_HEADER)
.include @HEADER@
* comparator_core as configured ($SIGNOFF_NETLIST)
.include @NETLIST@
* the bias cell's schematic, written by noise.py
.include @CORE@

* ------------------------------- one decision ------------------------------
* the resolve bench's source, clock and loads around one core
.subckt decision dif lp ln eq inp inn vdd
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias
bsp     sp   0    v = 0.32 + 0.5*v(dif)
bsn     sn   0    v = 0.32 - 0.5*v(dif)
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f
ven     ens  0    pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
ren     ens  en   500
xcore   inp inn vbp en lp ln eq dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f
cdout   dout 0    5f
cdoutb  doutb 0   5f
.ends decision

* ------------------------------- three inputs ------------------------------
* The step comes as EN falls, 12.5 ns before the measured EN rise, as in the
* column. 0.5 mV keeps all three runs small-signal until the zero-input run's
* release charge has grown to tens of mV.
.param step=0.5m
vdd     vdd  0    {vdd}
vplus   difp 0    pwl(0 -30m 17.5n -30m 17.6n {step})
vzero   difz 0    pwl(0 -30m 17.5n -30m 17.6n 0)
vminus  difm 0    pwl(0 -30m 17.5n -30m 17.6n {-step})
xplus   difp lpp lnp eqp inpp innp vdd decision
xzero   difz lpz lnz eqz inpz innz vdd decision
xminus  difm lpm lnm eqm inpm innm vdd decision

* reltol as the eq_latch bench (doc/convergence.md); the 5 ps step bounds the
* time step (at tt on the schematic of the two-stage core, 2 ps moves the gain
* by 0.3 %; 20 ps read it 1.6 % low)
.option method=gear reltol=1e-5
.control
set num_threads=1
tran 5p 38n
let split_plus = v(lpp) - v(lnp)
let split_zero = v(lpz) - v(lnz)
let split_minus = v(lpm) - v(lnm)
let eq_zero = v(eqz)
let supply = v(vdd)
let input_plus = v(inpp) - v(innp)
let input_minus = v(inpm) - v(innm)
set wr_singlescale
set wr_vecnames
wrdata noise_gain.txt split_plus split_zero split_minus eq_zero supply input_plus input_minus
.endc
.end
