# Design failures

Each entry is a design failure met while building the column, with its cause and
the fix that was taken. Figures name the bench and corner that showed them.

## Weight array and reference DAC

### Threshold bench read the lines in separate frames
The first threshold bench read CL(n) and RL(c) once per frame (n = c) and
took the midpoint from CL(c-1) of the frame before. With the comparator core
on the lines, the PMOS input pair couples CL and RL through its tail, so a
line's level depends on the other line. The bench reported 0.95 to 1.04 mV at
tt (row 1 mV) although the decision itself is balanced. Fix: trial c meets
counts c-1 and c in two frames with both lines in place, and the error is the
mean of the two line differences (0.03 mV at tt).

### Padding sized for a 30 fF comparator estimate
With 30 fF a side the 24 padding units gave 40.3 mV a count. The real input
pair loads the common mode with about 23 fF but the difference with about
55 fF: 41.0 mV common-mode and 39.0 mV differential a count. One more unit
(25) gave 40.1 mV common-mode, 38.2 mV at the gates and a half-unit step of
19.63 mV (dh_step missed at tt by 0.37 mV). Back to 24 units.

### Half unit and the MIM dw corner
The half unit is one MIM of 1.37 um square, solved for the nominal dw of
0.15 um. At the cap-high card (dw 0.245 um) it gives 0.518 Cu and at cap-low
(dw 0.055 um) 0.481 Cu, since its perimeter share is larger than the unit's.
The trial levels then sit 0.68 mV off the midpoints at ss_cold (row 1 mV met,
the 0.5 mV static budget not). Not fixed: one half-area MIM cannot track dw
(a square already has the least perimeter). A 1 x 3 um MIM falling against a
1 x 1 um MIM rising on DH cancels dw to first order, at the cost of a second
switched MIM.

### Half-unit step at cap corners
Dh_step compares the DH step with 20 mV x VDD/1.8. At ss_cold Cu rises 21.6 %
(ca and dw) against about 40 fF of wire, switch and input-pair capacitance that
does not, and the half unit reads 0.518 Cu: the step is -20.01 mV against
-19.0 mV. Not fixable with MIM sizes; the thresholds, which are ratios, hold.

### Half unit and the MIM dw corner, second cut
Cause: as above, one half-area MIM cannot follow dw. Fix: the half unit is two
MIMs switched in opposite directions, one falling on BH and one rising on DBH.
Their difference (a + dw)(b + dw) - (c + dw)^2 loses its dw^2 term, so sides
solved at dw 0.15 hold (w + dw)^2/2 within 0.2 % from dw 0.055 to 0.245 um
(1 x 3.95 against 1.4 um square for the 2 um unit). Every plate is driven, so
no node is touched by capacitors alone. The trial levels came within 0.035 mV
of the midpoints at every corner (0.69 mV at ff_hot before; thresholds,
schematic).

### Half-unit step at cap corners, second cut
Cause: with the half unit following dw, dh_step still read 0.92 to 2.17 mV:
the line's non-MIM capacitance (wire, reset junction and the input pair) is a
fixed number of femtofarads, so in units of Cu the line moved from 47.3
(ss_cold) to 50.2 Cu (ff_hot), 3 % either side, and no padding held five
corners within 1 %. A 4 um unit MIM (34.4 fF) cut that share 3.7 times and met
the row (0.123 mV at ff_hot), but its line power leaves the 120 uW row no room
once the drawn core's wiring is counted; not landed (doc/attempts/dh_step.md).

### Loop index inside a node name
Ngspice's control language does not expand $&k inside v(xarray.xcell$&k.q);
the measure failed on every cell. The disturb checks are written out per cell.

## Comparator core

The first four entries are from the first cut of the core. The rework that
follows them (steered injection, equalizer held while EN is low) removed the
kicks that they describe.

### eq_latch: memory kick
Previous latch state swung LP/LN by ~1 V at EN rise and coupled through the
injection pair's Cgd into OP/ON (~70 mV differential), so a +2 mV input repeated the old decision.
Fix (partial): cross-coupled neutralizing dummies (S=D on the opposite latch node). Remaining kick
~10 mV differential at release; offset searched from the two sides still differs by several mV.

### eq_latch: common-mode kick
T and LP/LN motion at EN rise kick OP/ON in common mode; with 10/20 fF
loads the decaying common-mode injection current turns into a differential signal (first decision
at +2 mV came out negative). Not fixed: needs a settled preamp common mode at EQ release.

### sr_stage: detectors too close to the metastable point
Low-side detectors (nfet inverters) fired at ~0.5 V, too close to the metastable point
(~0.7 V) and gave DOUT before the latch had decided. Fix: high-threshold pfet detectors on LP/LN.

### eq_latch: wider equalizer
Wider equalizer (W 3 um) made the zero-input residue worse (release charge); reverted to 1 um.

### eq_latch: EQ polarity
The delay chain had an even count before the NAND, so EQ fell at EN's rise and
rose again a delay later (latch decided during EQ, then was re-shorted). Fix: four long-L inverters,
then DB and D sharp, EQ = NAND(EN, D), EQB = NOR(ENB, DB through a pass gate).

### eq_latch: CMOS equalizer release charge
Nfet lvt (Vov ~0.55 V at Vm 0.74 V) against pfet lvt
(Vov ~0.2 V, L 0.35) left ~-0.3 fC a node; with 10/20 fF loads LP - LN = -7.6 mV 50 ps after release
(cm -13.6 mV). Widening the pfet barely moved it. Fix: half-size dummies on EQB (nfet) and EQ (pfet).

### eq_latch: latch mismatch against a weak injection
Preamp gain 0.77 (diode loads, both sides in weak
inversion) and a 2.5 uA injection put the latch's own mismatch at the input unreduced: 20 samples at tt
gave sigma ~16 mV (many saturated at +-20 mV). Fix: cross-coupled preamp loads (gain ~2.4), 4.6 uA
injection, latch devices with area (nfet 4/0.3, pfet 8/0.3).

### preamp: slow differential settling
Cross-coupled loads at L = 1 (gain 4.6) gave a 6-8 ns differential
time constant; the +-30 mV decision before a zero-input one left 4.4 mV on LP - LN at EQ end and
5-6 mV offset searched from the two sides. Fix: loads at L 0.5 (same W/L), injection 6/0.25, positive
feedback ratio 0.6: gain 2.4, tau 1.4 ns.

### eq_latch: nfet-only equalizer with floating nodes
While EN was low LP/LN floated to ~1-1.6 V, where
the lvt nfet is off at fs_cold and ff_hot; the previous decision (120-200 mV) survived EN low. Fix:
pfet reset of LP/LN to VDD while EN is low, and a pfet lvt in the equalizer.

### eq_latch: equalizer too weak at ff_hot
With the 4 um tail switch the latch gm at Vm (~1 mS) beat the
0.84 um nfet equalizer; the latch split by 200 mV during EQ. Fix: tail 1/0.3 (limits the latch current),
equalizer nfet 1.26 um plus pfet 0.84 um.

### eq_latch: common-mode fall at EN rise
From the VDD reset the nodes fall to Vm in ~0.3 ns; with 10/20 fF
loads this swings LP - LN by up to 350 mV, which the equalizer needs ~8 time constants to remove; with a
1.5 ns EQ at ff_hot 1.5 mV was left at release. Fix: longer EQ (delay inverters L 1.15: 1.9 ns at
ff_hot, 2.8 ns at ss_cold) and the stronger equalizer above.

### Offset bench: shortened transient
Stopping at 31 ns read DOUT before a ss_cold decision (release at
28.9 ns + 3.2 ns) and showed +-6.6 mV hysteresis. Fix: stop at 36 ns.

### Offset bench: fallback loop
The wide-window fallback could trigger itself again and looped (973
transients on the faulted copy). Fix: one fallback at most.

### Noise bench: operating point by the transient fallback
In the whole sign-off run, signoff noted that the noise bench's operating
point converged only by ngspice's transient fallback, at ss_cold and sf_cold.
Plain op and ac on the same deck converged directly; the noise analysis's own
operating point did not within ngspice's default 100 iterations, and gmin and
source stepping failed too. The fallback's point moved the figure by up to
1.5 % (ss_cold 0.457 against 0.464 mV). A nodeset on the SR stage's outputs
did not help. Fix: itl1=1000 in the noise deck; every corner now converges
directly (`signoff sim signoff/yarcol.toml noise`, each corner).

## Column, logic and power bench

### Gate mapping chose a power-gating cell for the enable gate
The first synthesis of sar_ctrl mapped part of the comparator-enable gate
logic onto sky130_fd_sc_hd__lpflow_isobufsrc_1, an isolation cell meant for
power-gated domains. Cause: abc sees every cell of the liberty file. Fix: the
synth target passes -dont_use for lpflow, probe and delay cells to dfflibmap
and abc.

### Column codes off by one near every threshold (comparator, tt)
First whole-column run at tt (column bench, drawn core): 17 of 22 codes wrong.
Column and reference lines were right (40.8 mV a count, read-back 8/0/8), but
the comparator returned 0 for CL - RL = +19.5 mV whenever its previous
decision was 0 (count 16 MSB at CM 0.64 V, count 1 LSB at CM 0.03 V), and
-19.5 mV decisions were right. The latch repeats its previous state at a
half-count input, which points at the equalizer or the SR stage. The fix
belongs to the comparator core; the column bench is the test. A later run at
tt, after the comparator cells had changed, gave wrong_codes = 0 with every
decision at least 19.5 mV from its trial level.

### Reference steps move the column line through the input pair
In the same run CL fell 7.4 mV when RL stepped from 633 mV to 307 mV at the
bit-3 trial (count 16), and drifted 3 mV over the count-1 frame. The RL step
reaches CL through the preamp's common source and the pair's gate
capacitances; it eats into the 19-20 mV half count at the late decisions.
Open: needs a fix in the preamp (cascode or isolated input pair) or a larger
line capacitance.

### Power deck printed its figures from .meas results in the control section
The first power deck computed p_uw in the control section from .meas results.
ngspice keeps .meas results out of the vector list, so the print failed and
the run gave no figure (its log also shows a second, unwanted
analysis, 18 minutes in all). Fix: the window ends sit on constant nodes, and the
control section measures the averages itself with meas, once per count.

### Latch decisions in the power bench depended on the time step
With the synthesised logic as transistors, every count-15 frame of the power
bench converted to 16: the MSB decision at CL - RL = -19.3 mV came out 1.
The same inputs decided right in the RTL column bench. Cause: the gate-level
deck has no digital breakpoints, so the step had grown to 0.4-0.5 ns across
the equalizer release and the latch trajectory was integrated wrongly
(trapezoidal ringing on LP; with gear alone, even +292 mV decided 0). The RTL
deck gets small steps from its bridge edges. Fix: the power deck uses gear
with a 0.1 ns maximum step. The comparator's own benches already run at a
50 ps maximum step.

### Power bench with weights preset by initial conditions
An attempt to shorten the power bench set the sixteen storage nodes with .ic
in place of the 800 ns of writes. The run at tt took as long (22 minutes of
processor time, the conversions dominate it) and converted count 15 to 14 and
count 16 to 15. Not pursued: the bench writes its weights through the logic.

### Stock clock tree of clkbuf_16 on the routed control
The first run of the OpenROAD flow built sar_ctrl's clock tree from 14
clkbuf_16 for 41 registers and 5 clock gates. OpenSTA's vectorless estimate
at the slow library corner put 72 uW of the block's 101 uW in the clock
network, against a column power limit of 120 uW that the synthesised logic
(no tree) already takes to 109 uW. Cause: the flow infers its clock buffers
from the library when CTS_BUF_LIST is not set. Fix: flow/config.mk lists
clkbuf_1, clkbuf_2 and clkbuf_4; the tree then has 13 clkbuf_4 and 2
clkbuf_1, and the estimate falls to 30 of 59 uW (doc/logic.md).

## Offset bench

### Test stand-in with an XSPICE flip-flop held no decision after the first run
Cause: a behavioural comparator built from adc_bridge, d_dff and dac_bridge decided
correctly in the first `tran` of the search's control loop, but in every later `tran`
the flip-flop never clocked (DOUT stayed low), so all cases read as saturated. XSPICE
event state carries over from one `tran` to the next in one control block.
Fix: the stand-in holds its decision on analog nodes (a B-source current into 1 pF,
on for about 0.7 ns after EN rises; a second such stage keeps the previous decision
while EN is high). The search itself needs no `reset` between runs.

### A trip beyond the window read as a finite offset
Cause: the first +-16 mV bisection never checked whether it ended at its edge, and the
last window's edge was printed as the offset; a DOUT that never changes read as 16 mV.
Fix: every pass ending within two steps of its edge is redone wider (+-16 mV, then
+-64 mV); the widest ending there prints "saturated", and a run without a clean
decision (no DOUT vector, short run, DOUT off the rails) prints "undecided".

## Comparator resize

### Preamp memory after the gain was raised
Cause: the cross-coupled loads at 0.8 of the diode load (since set to 0.7) raise
the preamp's gain to about 5 but slow its differential settling to a time
constant of about 5 ns.
The latch's kick at each decision stayed in OP - ON, and the offset search read
a trip that moved with the previous decision by 2.1 mV at tt (offset_2to1 missed;
`signoff sim signoff/yarcol.toml offset --corner tt`, schematic). Fix: an NMOS
(MRST, 1/0.15) shorts OP to ON from EN falling until the delayed EN falls (the
PR pulse from a NOR in eq_latch), and the benches step their input as EN falls,
as the reference DAC does in the column. offset_2to1 then read 0.375 mV at tt.

### A wider latch raised its own offset
Cause: the latch at 6/0.3 (NMOS) and 12/0.3 (PMOS), for area, doubled the
latch's trip shift per millivolt at its gate (0.40 to 0.82 mV, 1 mV series
source, tools/mismatch_shares.py), since the tail-limited latch carries more gm at
the metastable point for the same current; sigma read 5.71 mV against 4.74 mV
before (40 samples, tt, schematic). Fix: back to 4/0.3 and 8/0.3. A wider
injection pair (18/0.25 against 12/0.25) left the latch's shift unchanged: the
extra injection current flows through the PMOS halves and raises their gm too.

### Longer input pair out of the headroom window
Cause: the pair at 96/0.25 had a larger |Vt| than at L = 0.18, and the tail's
V_SD at CM 0.62 V fell to 0.139 V at sf_cold (row preamp_tail, 0.15 V). Fix: L back
to 0.18 (0.225 V at sf_cold with 128/0.18).

### Input pair too large for the step at the gates
Cause: at 128/0.18 the pair's coupling between the lines (its gate-drain overlap
times the preamp's gain, and the common source) added about 140 fF to each line's
differential load; the step at the gates fell to 31.9 mV a count at tt, and even
no RL padding at all would give only 37.9 mV against the 40 mV that the budget
needs. With the pair at 96/0.18, RL padding of 1 unit and CL padding of 16.5 gave
39.8 to 40.0 mV at the gates at tt, but the lines then step 47 mV a count in
common mode, count 16 sits at 0.70 to 0.75 V, the preamp tail nears the edge of
saturation there (0.137 V at 0.72 V, sf_cold) and RL settled to 0.22 to 2.5 mV
instead of 0.2 mV. Fix: the pair at 96/0.18 with the padding as before (9 and
24.5 units); the step at the gates stays below 40 mV (open, see the review table).

### Preamp feedback against line settling
Cause: with the cross-coupled loads at 0.8 of the diode loads the preamp, driven
to its limit by the 20 mV of the settling bench with EN low, slews for tens of
nanoseconds, and its gate-drain overlap drags CL: cl_settle read 0.22 to 0.38 mV
against 0.2 mV (schematic, ss_cold). Fix: the ratio at 0.7 (5.2/1 against 7.5/1):
0.054 mV at worst over the five corners, for about 0.8 mV more offset sigma.

### Wire estimates of the core an order below the drawn core
Cause: the schematic core carried 2 fF on OP and ON and 1 fF on LP and LN; the
drawn core, extracted, carries 45 fF and 17 to 19 fF. With the drawn figures the
schematic resolves 1 mV in 4.5 to 5.6 ns at ss_cold (-20 C) against 4 ns, for
every latch tail tried (0.75 to 3 um). Fix so far: the schematic core and the
noise bench carry the drawn core's loads (46 fF and 20 fF), so the rows see them;
resolve is open (doc/attempts/resolve.md).

### Decision tail switched on at release
Cause: a second latch tail (1.5/0.3) gated by the delayed EN, to regenerate fast
while the current at the metastable point stays low, steps the latch's common
mode at release; with 10/20 fF loads the step became an offset of 2.2 to 2.4 mV
(offset_2to1 missed at tt, schematic). Rejected; the single tail is 0.75/0.3.

## Comparator core layout

### Delay chain slowed by its wiring
Cause: in the first draw the L = 1.15 um delay inverters ran in separate rows, with
7 to 16 fF of wire on each node; EQ released 7.3 ns after EN and the drawn core
decided wrongly with DOUT read 10 ns after EN. Fix: the chain and the EQ, EQB and
PR gates drawn as one logic row (2.0 to 3.6 fF a node), and the chain's L cut to
0.9 um for the drawn row's load.

### Latch and preamp nodes carried tens of femtofarads
Cause: rows stacked 120 um high with spines joining them put 37 to 41 fF on LP and
LN and 81 fF on OP and ON; the extracted core resolved 1 mV in 8.3 ns at ss_cold
(-20 C) against 4 ns. Schematic runs with added node capacitance showed LP and LN
set it: 10 fF on LP/LN with 50 fF on OP/ON gives 3.8 ns, 25 fF on LP/LN 4.6 ns.
Fix: the pair's rows fold so their drains meet in the middle, the injection pair
sits beside the loads, and the latch devices, equalizer and SR inputs form one
compact block.

### Latch nodes on channel tracks
Cause: the second draw still placed the latch devices in two generic rows, each
terminal on a metal1 stub to a metal2 track with metal3 spines between channels;
LP and LN carried 17 and 19 fF of wire (71 um of metal1 stubs each), LN 2 fF more
than LP, and the extracted core resolved 1 mV in 4.87 ns at ss_cold (-20 C).
Fix: the latch block is drawn by hand as four mirrored strips with shared
diffusions, LP and LN running on local interconnect only: 3.9 and 4.0 fF, 0.06 fF
apart.

### Injection nodes across the loads row
Cause: the injection pair sat in the loads row, common-centroid across its whole
width, so IP and IN (17 fF each) ran from one edge to the other and down a spine
to the switches in the latch block; dropping their wiring alone took 0.7 ns off
the extracted resolve time. Fix: the injection pair and its hold-up switch sit in
the latch block beside the equalizer strip, sharing IP with the EN switch.

### EQ spine beside the injection pair's gate lines
Cause: OP and ON, now running down to the injection pair's gates, took the spine
slots next to EQ's; each picked up 2 fF from EQ, whose release edge pulled both
gates down by about 17 mV just as the latch started to regenerate (0.41 ns of the
falling-case resolve time). Fix: OP and ON spines start eight slots out, clear of
EQ, EN and EQB; PR runs on a mirrored pair of spines.

### Preamp outputs on neighbouring tracks
Cause: OP and ON tracks lay side by side in three channels (7.5 fF between them);
near the trip point the preamp's slower differential build-up left one offset
search step at ss_cold undecided 10 ns after EN. Fix: a rail track between OP and
ON in every channel (3.1 fF left, from the loads' own gates).

### Input line wiring not symmetric
Cause: both pair rows' gate channels put INP's track next to the rows, so INP
carried 0.38 fF more than INN; the lines' steps differed by that much and the
thresholds row read 1.10 mV at ff_hot on the extracted core (0.69 on the schematic).
Fix: the upper pair row's gate channel takes INN next to its row (0.16 fF left,
0.79 mV).

### Separate diffusion for every finger
Cause: one nf = 1 cell a finger gave every source and drain its own diffusion and
contact stripe; the preamp's common source carried twice the schematic's junction
area and, with the drains, 46 fF of stripe and track coupling, and the reference
line settled to 0.83 mV at sf_cold against 0.2. Fix: neighbouring fingers of one
device turn about and overlap by a stripe, as a multi-finger device, their gate
contacts joined by one bar (0.36 mV; see doc/attempts/rl_settle.md).

### Offset search undecided at the cold corners
Cause: with the drawn row's wiring the L = 0.9 um delay chain released EQ 3.4 ns
after EN at ss_cold (2.0 ns on the schematic), and a search step within a few
hundredths of a millivolt of the trip did not resolve by the read 10 ns after EN.
Fix: the chain's L cut to 0.8 um and the SR detector widened to 0.84 um.

### Pair fingers too long for the well taps
Cause: eight 16 um fingers a side put the bottom of each finger more than 15 um
from its well tap (latch-up rule LU.3). Fix: sixteen fingers a side.

### EQ and EQB mirrored about the axis
Cause: mirroring the EQ and EQB spines about the core's axis cut their coupling to
1.3 fF but made the release charge differ between LP and LN, and three decisions at
ff_hot came out wrong in the drawn core's own bench. Fix: reverted; PR runs between
EQ and EQB instead.

### Reference line dragged by the preamp's outputs
Cause: drawn and extracted, the core held RL 0.19 to 0.34 mV off its final level
10 ns after phi1 (limit 0.2). The line's 0.6 V step kicks the bias line VBP through
the tail, which relaxes over about 4 ns, and the preamp's outputs, slowed by their
38 fF of wiring and the cross-coupled loads, keep moving by tens of millivolts after
the read, which each pair device's gate-drain capacitance carries onto its line.
Fix: neutralizing MIMs (2 x 2 um) from each line to the other device's drain, above
the core's top edge: 0.077 to 0.186 mV over the corners (doc/attempts/rl_settle.md).

### Memory through the injection pair's drains
Cause: after a decision the injection pair's drains IP and IN, held up only by
0.42/0.15 NMOS dump switches while EN is low, sit about 0.2 V apart; as OP and ON
recover their common mode after the preamp's reset (about 0.29 V in 8 ns at the
slow corners), IP and IN fall unevenly and kick OP and ON apart through the
injection pair. At the crossing x_ss_cold the drawn core, extracted, carried
+2.5 mV on OP - ON into a -0.5 mV decision and the offset search came out
undecided; at the locked corners the previous decision's share made up most of
the 2:1 offset (1.88 mV at ff_hot). Wider dump switches (4.5 um) took off less
than half of it. Fix: IP and IN joined through two series 0.42/0.15 NMOS on ENB
while EN is low (the injection-node equalizer): 2:1 offset 1.13 mV at ff_hot and
0.13 to 0.88 mV at the other corners (extracted, 2026-12-26).

### Offset search undecided on a step within microvolts of the trip
Cause: a bisection step that lands within about 10 uV of the trip leaves the
latch near its metastable point past the read 10 ns after EN at the slow
corners, and the search called the whole case undecided. Fix: such a step is run
once more a quarter of its bracket away; a second unresolved run, or a wrong
kick, is still undecided (tests/test_offset_search.py).

## Comparator revision: second gain stage

### A second gain stage reset alone
Cause: the first try of preamp2 moved the output reset (PR) from the preamp to
preamp2's outputs, which now feed the latch, and left the preamp without one.
The preamp's cross-coupled loads then kept the previous decision's swing, and
the offset bench read 51 to 55 mV at tt on the schematic (eq_release 20 mV at
ss_cold). Fix: PR resets both stages' outputs, each through its own switch in
its own cell (0.13 mV, schematic, tt).

### Equalizer barely above the latch at fs, 85 C
Cause: at fs, 85 C the latch's metastable point sits high, where the lvt nfet
equalizer (1.26/0.15) is weak, and the latch's own gain at that point nearly
matched the equalizer's conductance: EN's rise split LP and LN by 240 mV with
the 10/20 fF loads, and the split decayed with a 0.39 ns time constant, 18.8
mV left when EQ ended at 1.89 V (repeats 9 of 10). Fix: equalizer nfet and
pfet at twice the width (2.52/0.15, 1.68/0.35), the dummies with them; the
residual reads 0.06 mV there (schematic), and the skewed corners at 85 C are
rows (signoff/parts/comparator.toml).

### EQB three times slower than EQ once the equalizer doubled
Cause: the doubled equalizer pfets and their dummies load EQB, whose NOR had
two series 1.68 um pfets: EQ fell in 0.12 ns and EQB rose in 0.4 ns, so the
equalizer nfet let go about 0.2 ns before the pfet and the latch, already free,
turned the common-mode dip of the first release into a split on the unequal
loads (release residue 1.4 mV at tt). Fix: the EQB NOR pfets at 5 um and the DB
inverter doubled, so both edges let go together (0.05 to 0.12 mV at tt).

### Preamp pair out of headroom at fs, 85 C, 1.71 V
Cause: fast pfets lower the pair's V_SG while slow nfets raise the diode
loads' V_GS, so at input common mode 0.006 V the pair kept 0.087 V of V_SD
(schematic) against the 0.1 V rule. Wider loads gain it slowly, since their
gate capacitance on OP and ON grows with them (1.73 times the width: 0.116 V).
Fix: the preamp's diode and cross-coupled loads as nfet_01v8_lvt at the same
sizes (0.19 V); their threshold mismatch coefficient is 1.6 times the regular
nfet's, which the offset budget carries (doc/comparator.md, section 2).

### A derived schematic with dangling wires
Cause: preamp2 was drawn from a copy of the preamp with the neutralizing MIMs
and two tail units removed; four wire stubs of the MIMs stayed behind, and
xschem, although it wrote the netlist, exited with 10, which the Makefile
takes as a failed netlist. Fix: the stubs removed.

## Benches

### Noise referred at each frequency by a gain that falls above 30 MHz
Cause: the equalize-phase noise bench first integrated ngspice's input-referred
density from 10 kHz to 250 MHz. The gain from INP to LP - LN falls above the
preamp's pole (about 30 MHz with the larger pair), so the referred density of
every latch-side device rose toward the band edge and the integral read 1.08 to
1.30 mV rms, although the output noise across LP - LN is 0.17 mV. Fix: the noise is
integrated across LP - LN over the window's band and referred to the input by the
in-band gain (1 MHz), since the input is held for the whole decision.

### Measures of a difference of node voltages in the control section
Cause: `meas tran ... find v(lp,ln)` inside .control reads vectors, and v(lp,ln)
is none; the eq_latch bench failed at every corner. Fix: the difference is made a
vector (`let split = v(lp) - v(ln)`) before the measures.

### Operating-point reads lost to the metastable benches' .save
Cause: benches/metastable_body.sp saves only the nodes it needs, and its first
operating point read the preamp's output and the supply, which the .save did
not list; ngspice printed "RHS v(opc) invalid", the common mode read 0 V and the
twin's start measure on EN found nothing. Fix: the nodes that the operating
point reads are in the .save line. In the same step the measures' levels became
vectors from the supply that the operating point reads (`let level = 0.5*rail`)
in place of brace expressions; whether the braces alone also failed there was
not tested.

### Measures destroyed with their run
Cause: the start point was measured inside the run's plot and echoed after
`destroy all`, which had removed the measures with the plot (no such variable).
Fix: the measures are copied into vectors made before the first run, as the
offset search does with its reads.

### Metastable line fitted over the whole state plane
Cause: tools/metastable.py first fitted one straight line through the turning
points of every column, LP from 0.2 to 1.8 V. The separatrix bends towards the
bisector above about 1 V (largest residual 13 to 15 mV at 10/20 fF, tt), and
the fit put the crossing at 0.816 V, 58 mV from the equalized point of 0.758 V.
Fix: the line is fitted through the turning points within 0.2 V of its own
crossing (0.16 mV residual, crossing 0.756 V), and a start's distance from the
separatrix is read from the turning points themselves.

### Model line run on a core that never had EN
Cause: the model bench's first line run held EN low throughout. At the MSB
trial, it read CL about 2 mV above the transistor column at counts 4 to 12
(tt): in the column, the EN pulse of the previous conversion's last decision
leaves the comparator core in another state. With a least-squares line
through five counts, vcol_err_mv read 4.98 mV at tt against 5. Fix: every
frame of the line run ends on an EN pulse, 64 ns before the next read (87.5
ns in the column), and the block run then reads within 0.1 to 0.4 mV of the
column; the line is fitted minimax (doc/model.md).

### Latch decisions in the line run at a 0.5 ns step
Cause: to set the latch's last decision in each frame, the line run first
moved the DAC to the last trial of the count and read DOUT after the EN pulse.
The decisions came out inverted against the trial (the core alone decides the
same inputs correctly at a 30 ps step), since the run's 0.5 ns step, at
trapezoidal integration, does not follow the latch from its equalized point.
Fix: the pulse's decision is not read; the column bench's 0.1 ns and gear are
what a decision needs.

### Bisection variables made after the first run
Cause: in the model bench's offset search, `let` after a `tran` made the read
values in that run's plot, which `destroy all` then removed. Every step read
low, and the search reported "saturated". Fix: every vector is made before the
first run, as offset_search.sp does.

### Routed netlist instantiated in the RTL's port order
Cause: OpenROAD writes the routed netlist's ports in an order of its own
(scalar ports first), and the power and write decks instantiate sar_ctrl in
the RTL's order, so the first routed runs joined the column to the wrong pins:
every code read 0 and the routed write bench counted 17 wrong cells at
ss_cold. Fix: tools/gates_to_spice.py --port-order takes the synthesised
netlist's order, and checks that both name the same ports.

### Column runs past their time-out
CI's whole run of b0fb407 failed after 87 minutes; the part of its log that
was read does not name the failing item. A whole run of the same commit on
the 8-core machine (2026-12-27) gave a cause that fits: every column and
column_schematic run reached its 20-minute time-out. Each held every node's
waveform (1.5 GB a run, eight at once) at a 0.1 ns bound on every step. Fix:
the column decks keep only the codes table's vectors (0.5 GB) and step at
trtol 1 with a 1 ns bound, which gives the same decisions in two thirds of
the time (doc/convergence.md, section 9); the column, model and power benches
got time-outs with room over their runs in the whole run of 9ca603c (14.9 to
17.9 minutes a column run); the eq_off fault moved from offset_2to1, whose
search ran past 9 minutes a corner with the equalizer off, to eq_residual on
the short eq_latch bench. The whole run still takes 383 CPU-minutes
(cpu_budget in signoff/pending).
