# Comparator: budgets and drawn core

## 1. Circuit

The comparator is two gain stages ahead of the equalized latch. The preamp has
a PMOS input pair (96/0.18 in 16 fingers) on a 10 uA tail and nfet_01v8_lvt
diode loads 7.5/1 with cross-coupled loads 5.2/1 (0.7 of the diode, a
differential gain of about 4.6); the lvt loads' lower V_GS leaves the pair
0.1 V of V_SD at an input common mode of 6 mV at fs, 85 C, 1.71 V. Two pfets
of half the pair's width (48/0.18), each with its gate on one line and its
source and drain on the output of the other line's device, cancel the pair's
gate-drain overlap at every corner. preamp2 repeats the topology on the
preamp's outputs: a 24/0.18 pair on a 5 uA tail, diode
loads 3.75/1 and cross-coupled loads 2.6/1, so that its outputs OP2 and ON2
sit at the preamp's output common mode and the injection pair (18/0.25)
carries the current it was sized for. The injection pair steers its current
into the latch while EN is high; the latch (NMOS 4/0.3, PMOS 8/0.3, tail
0.75/0.3) and the SR stage follow.

eq_pulse makes EQ, EQB, ENB and PR from EN. Each decision starts with EQ
shorting LP to LN through an lvt nfet (2.52/0.15) and an lvt pfet (1.68/0.35)
for 1.8 to 3.0 ns after EN rises, so that the latch sits on its own metastable
point. The equalizer was sized at fs, 85 C, 1.89 V, where the first cut's,
half as wide, barely exceeded the latch's own gain (doc/failures.md); its
conductance against (gm - g)/2 of the latch was not computed, but its effect
is judged at every process corner at both temperature ends and, for the
skewed corners at 85 C, both supply ends (rows eq_residual, eq_repeats and
their _hot twins). Dummies at 0.75 of each
equalizer device take back its channel charge, and EQB's NOR pfets (5 um) make
EQB rise as fast as EQ falls, so that both let go together. After each
decision PR shorts each stage's outputs (nfet 2/0.15 in each stage) from EN
falling until the delayed EN falls, so that no decision leaves memory in the
stages. While EN is low two series NMOS (0.42/0.15 each, gate ENB) join the
injection pair's drains IP and IN. Sizes and their reasons are written beside
the devices in cells/preamp.sch, cells/preamp2.sch, cells/eq_pulse.sch and
cells/eq_latch.sch.

The two stages draw 15 uA and the injection pair 12.4 uA from the supply
all the time the bias is on (49 uW at 1.8 V); the injection pair's current goes
to VDD while EN is low, so that OP2 and ON2 see no step, and the latch draws its
own current only while EN is high. The tail units are 2/0.5, in the bias cell
and both stages, short so that VBP, with little gate
capacitance on it, recovers within a few nanoseconds from the kick a line step
gives it through the tails.

## 2. Budget

The revision was budgeted before it was sized: offset sigma at most 4 mV at tt,
so that the specification's 5 mV holds on any 40 seeds (a 40-sample sigma has a
95 % interval of about -18 % to +28 %); input noise at most 0.6 mV rms at
every corner with both parts of section 3; resolve at most 3.2 ns at ss_cold;
the second stage's current paid from the control's power levers. Gain ahead
of the latch divides the latch halves', the injection pair's and the
equalizer's offset, noise and load residual alike; it costs current and a
pole, which the settling of CL and RL and the resolve time bound.

The table below gives each device group's share of the offset sigma at tt. A
1 mV source was put in series with the gate of the group's INP-side device in a
copy of the offset deck's signed case, without mismatch, and the trip shift was
multiplied by the device's threshold sigma (the continuous models' coefficient
over the square root of its area) and by the square root of 2 for the pair.
Made by `make mismatch-shares` on 2026-12-26 on the schematic core of attempt 7
in doc/attempts/offset_sigma.md (preamp loads regular nfets, resets W = 1, the
neutralizing MIMs); it was not re-run on the final design, whose preamp loads
are lvt nfets (their coefficient is 1.6 times the regular nfet's, which moves
the two preamp load groups to about 1.6 and 1.2 mV).

| group | device | W/L (um) | sigma of one device (mV) | trip shift per mV | share at the input (mV) |
|---|---|---|---|---|---|
| input pair | preamp.MINP | 96/0.18 | 1.409 | -1.000 | 1.99 |
| diode loads | preamp.MLOADP | 7.5/1 | 1.225 | +0.578 | 1.00 |
| cross-coupled loads | preamp.MFBP | 5.2/1 | 1.472 | +0.367 | 0.76 |
| preamp2 pair | preamp2.MINP | 24/0.18 | 2.817 | -0.418 | 1.67 |
| preamp2 diode loads | preamp2.MLOADP | 3.75/1 | 1.733 | +0.242 | 0.59 |
| preamp2 cross-coupled loads | preamp2.MFBP | 2.6/1 | 2.081 | +0.164 | 0.48 |
| injection pair | eq_latch.MINJP | 18/0.25 | 1.582 | +0.141 | 0.31 |
| latch NMOS | eq_latch.MXNP | 4/0.3 | 3.064 | +0.238 | 1.03 |
| latch PMOS | eq_latch.MXPP | 8/0.3 | 3.780 | +0.227 | 1.21 |
| steering switches | eq_latch.MSTP | 0.42/0.15 | 13.371 | +0.000 | 0.00 |
| equalizer | eq_latch.MEQN | 2.52/0.15 | 8.874 | +0.000 | 0.00 |
| root-sum-square | | | | | 3.40 |

Against the single-stage comparator (pair 1.99, loads 1.02 and 0.77, injection
0.78, latch NMOS 2.45, latch PMOS 3.07 mV; 4.65 mV in all), the latch halves now
lie below the input pair's share. preamp2's pair is the second largest group:
the preamp's gain at the decision, not its static 4.6, divides it, since the
preamp is reset after each decision and settles for only about 15 ns before the
next (trip shift -0.418 per mV, a gain of 2.4).

The 40-sample run of the offset bench on the final design reads 3.85 mV at tt
on the drawn core, extracted, with the offset bench's inputs held through
1 kohm, a 100 mV decision before each trip search, latch loads 10/20 fF and
the mean of both previous decisions (`signoff sim signoff/yarcol.toml offset
--corner tt --samples 40`, 2026-12-26), against 5.83 mV for the single-stage
comparator; the README names the whole run.

## 3. Noise

The noise bench (`benches/noise.py`, a command bench) runs two decks on the
comparator core as configured: the drawn core, extracted with capacitance, when
its cell entry names the layout (as `signoff/yarcol.toml` does), else its
schematic. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from .noise, in two parts that add in
power.

The first deck (`benches/noise.sp`) is a .noise analysis at the equalize
phase across LP - LN: EN and EQ high, EQB low, so PR is low and both stage
resets are off. The core is flattened and copied with EQ and EQB, the nets
that eq_pulse drives, as undriven ports held from outside. The devices of the
preamp, preamp2 and the bias cell drive OP, ON and OP2, ON2 as the input
does. Their part is integrated from 10 kHz to 1/(2 Tw) = 250 MHz (Tw = 2 ns,
the decision window) and referred to the input by the static gain from INP to
LP - LN at 1 MHz. At the decision this noise and the input are carried alike,
so the larger gain there cancels. The equalizer's, injection pair's, steering
switches' and latch's noise is sampled onto LP - LN when EQ releases, with the
equalized node's full bandwidth, and is then regenerated as the input's step
is. This part is integrated to 400 GHz, and the bench checks that its channel
noise rises by less than 1 % from 400 to 800 GHz. With the doubled equalizer
the former limits, 200 and 400 GHz, left a 1.1 % rise at sf_cold, so both
limits were doubled. Above about 100 GHz the models' terminal and body
resistors add a white floor across LP - LN that does not converge below about
10 THz, so it is counted only to the 400 GHz limit.

The second deck (`benches/noise_gain.sp`) measures the gain that refers the
sampled part to the input. Three copies of the core decide once after a
-30 mV decision, with +0.5 mV, 0 and -0.5 mV at the input, on one time grid.
The zero-input run is subtracted from the other two, so the release charge
and the previous decision cancel. After EQ is off, the difference grows as
A exp((t - t0)/tau) + B, where t0 is the release (EQ through VDD/2), tau is
the latch's regeneration time constant and B is the ramp of preamp2's steady
output through the injection pair. The amplitude A at t0 is what the input
has built by t0 + tau, when regeneration takes over, and a noise sample left
on LP - LN at t0 grows from there at the same rate. A per volt of input is
therefore the gain at the decision. `benches/noise_gain.py` fits it from EQ
below VDD/10 over two time constants. The fit must end before the two signs'
responses part by 1 %, where the runs leave the small-signal range.

The device groups, their parts and EQB's flat name (EQB, a net of
comparator_core) are one table at the top of `benches/noise_shares.py`. A
device is placed by its model and nets, never by its name. preamp2 is a
continuous-time stage like the preamp, so its groups (pair2 gated by OP, ON;
tail2; loads2 and cross_loads2 on OP2, ON2) are in the preamp part. The reset
switches (reset across OP, ON; reset2 across OP2, ON2) are off at the
equalize phase and sit on the preamps' outputs, so they are in the preamp
part too. They are found by the two outputs that their channel joins, since an
extraction need not name PR. The injection pair is now gated by OP2, ON2. A
group or net of the table that the core does not hold fails the bench. A
device that matches no group is counted as "other", in the sampled part.

### 3.1 Figures

The next table gives the figure, its parts and both gains for the schematic
core at every corner. It was made by `signoff sim signoff/yarcol.toml noise
--corner tt,ss_cold,ff_hot,sf_cold,fs_cold --schematic --samples 0 -j 2` on
2026-12-26, and the five runs took 38 s wall. The parts are in mV rms at the
input. The schematic comparator_core carries no wiring on OP, ON, OP2, ON2,
LP and LN, so these figures are without that wiring. The drawn core has not
been run: no redrawn core of the two-stage circuit with a clean LVS was on its
branch when these runs were made, and the drawn core of the earlier circuit
has no net EQB.

| corner | figure | preamp part | sampled part | static gain | decision gain | tau (ps) | EQ fall (ps) | channel rise (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.226 | 0.193 | 0.118 | 0.528 | 3.46 | 175 | 54 | 0.28 |
| ss_cold | 0.168 | 0.164 | 0.037 | 0.457 | 9.23 | 634 | 63 | 0.32 |
| ff_hot | 0.308 | 0.230 | 0.206 | 0.579 | 2.50 | 100 | 47 | 0.25 |
| sf_cold | 0.172 | 0.167 | 0.041 | 0.290 | 8.09 | 593 | 51 | 0.55 |
| fs_cold | 0.178 | 0.167 | 0.061 | 0.501 | 5.67 | 387 | 57 | 0.23 |

The final design (preamp loads lvt, neutralizing pfets, tail units 2/0.5),
drawn and extracted, reads as the next table gives (`signoff sim
signoff/yarcol.toml noise` within a run of the comparator's benches at every
corner, 2026-12-26; the table above is the schematic of the first two-stage
sizing, before those changes).

| corner | figure | preamp part | sampled part | static gain | decision gain | tau (ps) |
|---|---|---|---|---|---|---|
| tt | 0.189 | 0.149 | 0.116 | 0.477 | 3.31 | 214 |
| ss_cold | 0.130 | 0.125 | 0.038 | 0.457 | 8.31 | 590 |
| ff_hot | 0.287 | 0.182 | 0.221 | 0.491 | 2.18 | 125 |
| sf_cold | 0.131 | 0.125 | 0.040 | 0.288 | 7.78 | 548 |
| fs_cold | 0.139 | 0.129 | 0.053 | 0.526 | 6.20 | 424 |

On the schematic the figure meets the specification's 0.6 mV at every corner,
with ff_hot worst at 0.308 mV. It misses the 0.3 mV stretch at ff_hot only.
The single-stage core's schematic read 0.363 mV at tt. The second stage
raises the decision gain about twofold (1.79 to 3.46 at tt), which shrinks the
sampled part, and the preamp part now dominates at every corner.

The following two tables give each group's share in mV rms at the input from
the same run. The preamp part's groups, preamp2's among them, are over the
static gain.

| corner | pair | loads | cross_loads | pair2 | loads2 | cross_loads2 |
|---|---|---|---|---|---|---|
| tt | 0.066 | 0.120 | 0.095 | 0.041 | 0.068 | 0.056 |
| ss_cold | 0.057 | 0.103 | 0.081 | 0.035 | 0.057 | 0.046 |
| ff_hot | 0.079 | 0.139 | 0.112 | 0.052 | 0.085 | 0.071 |
| sf_cold | 0.058 | 0.104 | 0.082 | 0.035 | 0.057 | 0.047 |
| fs_cold | 0.059 | 0.105 | 0.082 | 0.036 | 0.058 | 0.047 |

The sampled part's groups are over the decision gain.

| corner | injection | latch_nmos | latch_pmos | equalizer | steering | other |
|---|---|---|---|---|---|---|
| tt | 0.012 | 0.040 | 0.030 | 0.104 | 0.021 | 0.002 |
| ss_cold | 0.003 | 0.004 | 0.007 | 0.035 | 0.007 | 0.001 |
| ff_hot | 0.025 | 0.094 | 0.062 | 0.167 | 0.035 | 0.004 |
| sf_cold | 0.004 | 0.004 | 0.007 | 0.039 | 0.008 | 0.001 |
| fs_cold | 0.005 | 0.013 | 0.013 | 0.057 | 0.011 | 0.001 |

The remaining groups are small in every run: tail under 0.0001 mV, tail2
under 0.0005 mV, reset and reset2 under 0.00001 mV, and the bias cell under
0.0002 mV rms. The preamp's own loads remain the largest share, and the
equalizer the largest of the sampled part.

### 3.2 Checks and limits of the estimate

The decision gain was checked at tt on the schematic core by rerunning the
filled transient deck of the run above (2026-12-26). A 20 ps time step read it
1.6 % low against 2 ps, and 5 ps reads it within 0.3 % of 2 ps, so the bench
now bounds the step at 5 ps. Reltol 1e-6 instead of 1e-5 (at the 20 ps step)
moved it by 0.4 %. On the five runs of section 3.1, fitting over 1.5 or 2.5
time constants instead of 2 moves it by up to 1.7 % (ss_cold) and by under
1.1 % elsewhere. Over 3 time constants it moves by up to 4.3 % at ss_cold, and
at ff_hot and sf_cold the signs part within 3 time constants.

The figure depends on the instant at which the sample is taken to freeze. The
bench takes the release, EQ at VDD/2, as the resolve bench does. The equalizer
is still on as EQ starts to fall and largely off at VDD/2. If the sample froze
at 0.9 VDD, the gain would be lower by exp(EQ fall/tau) and the sampled part
higher by the same factor: 1.36 at tt and 1.60 at ff_hot. The figure would
then read 0.251 mV at tt and 0.402 mV at ff_hot, still under the limit, and
0.169 to 0.182 mV at the cold corners. No impulse-sensitivity run of the
release, which would place the freeze point, has been made. The estimate also
leaves out the latch's and injection pair's noise added during regeneration
after release, since only the sample at release is counted.

## 4. Timing

The resolve bench gives, on the final drawn core extracted, the time from EN
rising to EQ's release, from the release to DOUT at full level for a 1 mV input
(both previous states), and from EN rising to DOUT (`signoff sim
signoff/yarcol.toml resolve` within a run of the comparator's benches at every
corner, 2026-12-26).

| corner | EN to release (ns) | release to DOUT (ns) | EN to DOUT (ns) |
|---|---|---|---|
| tt | 2.36 | 1.66 to 1.85 | 4.02 to 4.21 |
| ss_cold, -20 C | 3.06 | 3.09 to 3.38 | 6.15 to 6.44 |
| ss_cold, 85 C | 3.23 | 2.12 to 2.22 | 5.36 to 5.45 |
| ff_hot | 1.92 | 1.14 to 1.46 | 3.06 to 3.39 |
| sf_cold | 2.89 | 2.73 to 3.13 | 5.62 to 6.02 |
| fs_cold | 2.46 | 2.46 to 2.64 | 4.92 to 5.10 |

The resolve row's 3.38 ns at ss_cold, -20 C misses the design target of 3.2 ns
(the single-stage core read 3.87 ns): the equalizer, twice as wide, loads LP and
LN, and the drawn latch block's interdigitated strips put 5.9 fF of wiring on
each against 3.9 fF before.

## 5. Drawn core

The core is drawn by `layout/comparator_core.tcl` (Magic, the kit's devices) in
31.1 x 114.8 um, 3570 um^2 as `signoff/comparator_core.toml` reads it in the whole
run named in the README (the script prints 3566.8 um^2). That configuration
finds no DRC error, an LVS match against the netlist with the neutralizing
pfets, no wrong
decision of the extracted core alone for alternating 2 mV inputs at tt, ss_cold and ff_hot, and catches the planted
latch_gate_net fault by LVS (SIGNOFF PASS).

From the top, the rows are: the first stage's tail; its input pair in two rows
drawn upside down to each other, so that their drains meet in one channel; its
loads; the second stage's pair, one row drawn upside down onto its tail row;
the second stage's loads; the latch block; and the logic row (EQ pulse
generator, SR output gates). Every analog row is drawn as its left half and
that half's mirror image about the core's axis with each device and net
exchanged for its twin (MINP for MINN, OP for ON), so that OP's wiring is ON's
mirrored. The core has no MIM. The preamp's neutralizing pfets MNEP (gate INP,
source and drain on OP) and MNEN (gate INN, on ON) are drawn at the pair's
finger size, 6/0.18, in the pair's two rows and well: each row's outer run
of four fingers on the left is MNEP's and its mirror image on the right is
MNEN's, between the pair's outer run and the row's end dummy. So MNEP stands
on OP's side, as OP's spine and tracks do, and shares the pair's gate and
source/drain channels (INP below, OP above), with MNEN's wiring the mirror
image of MNEP's.

The matched groups are placed as follows.

| group | arrangement | fingers (each device) | centroid |
|---|---|---|---|
| first input pair | 2 x 2 common centroid over the two rows, end dummies | 16 of 6/0.18, four runs of four sharing stripes | -1.415 and +1.415 um in the two rows, 0 overall |
| neutralizers MNEP, MNEN | mirrored twins, outer run of each first-pair row, inside its end dummies | 8 of 6/0.18, two runs of four sharing stripes | -7.925 and +7.925 um in both rows |
| second input pair | one row, BAAB BAAB mirrored (common centroid), end dummies | 8 of 3/0.18 | 0 |
| diode and cross-coupled loads, both stages | LOADP FBP LOADN FBN, mirrored, interleaved; end dummies, the PR switch past them | 2 each | -1.88 and +1.88 um |
| injection pair | one strip, BBAA BBAA, end dummies, the hold-up switches past them | 4 of 4.5/0.25 | one finger pitch (0.58 um) each side of the axis |
| latch NMOS, latch PMOS | AABB AABB about the centre source, end dummies, the SR detector or pull-up past them | 4 of 1/0.3, 4 of 2/0.3 | one contact pitch (0.73 um) each side of the axis |

Counted from the axis, each finger faces its drain outward and the next turns
about, so that fingers of one device share stripes and each device has as many
fingers each way as its twin; the script checks this and prints each device's
centroid to build/layout/magic.log. In each analog row's channels a twin
pair's tracks change sides at the axis, two free places apart (side by side
they coupled 10 fF), the one net jogging on metal2 and the other crossing over
on metal3, in turn; so each half of OP's track is the mirror image of the
other half of ON's. The latch block's six strips are mirrored the same way;
the latch's cross-coupling runs on local interconnect and poly between its N
and P strips, LP at one height and LN at the next. In the latch block's own
channel, where twin tracks keep their sides, shields flank OP2's and ON2's
neighbours alike.

The extraction of that run (capacitance only, Magic,
build/signoff/comparator_core/netlists/comparator_core.spice) gives the twin
pairs below, each figure the sum of the capacitors of the node, or between
the two nodes named.

| twin pair | first (fF) | second (fF) | difference |
|---|---|---|---|
| LP, LN | 5.93 | 5.92 | 0.17 % |
| OP, ON | 40.17 | 40.39 | 0.54 % |
| OP2, ON2 | 28.12 | 27.99 | 0.48 % |
| INP, INN | 17.31 | 17.18 | 0.77 % |
| OP-TAIL, ON-TAIL | 11.32 | 11.50 | 1.54 % |
| INP-ON, INN-OP | 1.68 | 1.71 | 1.25 % |
| INP-OP, INN-ON (across the neutralizers) | 2.77 | 2.82 | 1.76 % |
| OP2-TAIL2, ON2-TAIL2 (second stage) | 3.55 | 3.57 | 0.52 % |
| OP-ON2, ON-OP2 (second stage's input to output) | 0.36 | 0.36 | 0.00 % |

The other nodes' wiring, from the extraction of the drawing before the VBP
shield and the shorter tail units (signoff/comparator_core.toml run of
2026-12-26 at fdd5b78), is in the next table; that core's total was 463.4 fF,
the final one's 451.7 fF.

| node | wiring (fF) | node | wiring (fF) |
|---|---|---|---|
| TAIL, TAIL2 | 39.2, 14.4 | EQ, EQB | 11.9, 15.6 |
| OP-ON, OP2-ON2, LP-LN | 7.6, 7.4, 1.7 | EN, ENB, PR | 26.8, 12.0, 24.0 |
| T (latch tail) | 2.4 | SETB, RSTB | 6.3, 6.2 |
| IP, IN | 3.2, 3.5 | DOUT, DOUTB | 4.3, 4.2 |

The same extraction of the drawing without the neutralizers (the script at
39f11e6, MIMs removed, on a copy of the tree) gives 36.11 and 36.33 fF on OP
and ON, 13.82 and 13.68 fF on INP and INN, 1.20 and 1.25 fF from INP to OP
and INN to ON, and 1.62 and 1.64 fF from INP to ON and INN to OP. The
neutralizers' fingers, both of whose stripes are OP (or ON), so add 1.6 fF of
wiring from each line to the output its pfet loads, and the wiring now
couples each line 1.1 fF more to that output than to the other; the pfets'
own gate capacitance is in the device models, not in these figures.

Two later changes followed from the settle bench on this drawing. Narrower
neutralizers (40 and 32 um) left the per-line figures where they were, so the
lines' drift after a step was not the neutralization. Probing the extracted core
at ff_hot showed VBP kicked by 4.7 mV when a line step moved the first stage's
common source, and relaxing for some 20 ns; with it the tails' current and the
common source drifted, and both lines with them. The extraction also coupled
VBP to PR by 3.4 fF along their neighbouring edge spines, so that every reset
pulse kicked both tails. The edge spines now run VSS, VBP, VDD, PR from the core's
sides outward, VBP between the two rails, and every tail unit and the bias
cell's diode are 2/0.5 instead of 4/1, so that VBP carries a quarter of the gate
capacitance and recovers within a few nanoseconds (rl_settle at ff_hot from
0.31 to 0.13 mV, extracted). The twin table above is from the final drawing's
extraction in the whole run named in the README (VBP carries 28.1 fF, 0.08 fF
of it to PR; TAIL 38.3 fF); the node table before it is from the drawing
before these two changes. In the extracted netlist EQB is the core's own net eqb,
OP2 and ON2 are op2 and on2, and the second stage's tail is xpre2_tail.
comparator_core_sch carries wire estimates of 40.2 and 40.4 fF on OP and ON,
28.3 and 28.2 fF on OP2 and ON2 and 5.9 fF on LP and LN
(cells/comparator_core_sch.sch), from this extraction.

## 6. Metastable line and the rail-precharged twin

`make metastable` (doc/metastable.md, 2026-12-26; schematic netlists, tt) runs
eq_latch and its rail-precharged twin, cells/eq_latch_rail.sch (every device of
eq_latch with its size, less the equalizer and its four dummies; LP and LN
precharged to VDD by the same 0.42/0.15 PMOS while EN is low), each alone beside
its eq_pulse, with ideal sources on OP and ON at preamp2's output common mode
(0.607 V). The run was made before the tail units were shortened, which moves
that common mode by millivolts; the latch itself is as built.

At 10/20 fF on LP/LN the two latches' separatrices nearly coincide (fitted near
the metastable point: LN = 0.927 LP + 0.055 V and 0.912 LP + 0.067 V, crossing
LP = LN at 0.758 and 0.754 V); the equalizer changes where a decision starts,
not the line. The equalized start (0.758 V on both nodes, 250 ps before EQ
falls) lies on the separatrix within the turning points' 0.2 mV resolution; the
twin starts at the rail (1.813, 1.810 V as EN rises, lifted above VDD by EN's
edge through the precharge PMOS), 42 mV above it. The trips between OP and ON
follow: 0.61 mV for the equalized latch at 2:1 (0.95 mV at 3:1; 1.10 mV before
the equalizer and its EQB driver were revised) against 196 mV for the twin
(beyond the bench's 200 mV at 3:1), both zero within the 0.05 mV bisection
step at 1:1, and the same magnitude in both orders. The equalized latch's
remaining 0.61 mV, with its start on the line, is the release of EQ, whose
charge lands on unequal loads (doc/attempts/eq_release.md); at the comparator's
input it is divided by the two stages' gain.

## 7. Latch common-mode step

The latch decides from its state at the moment the equalizer lets go, taken
from its metastable point: a start on the far side of the metastable line ends
at the wrong rail ("Precise Final State Determination of Mismatched CMOS
Latches", Van Noije, Liu and Navarro, IEEE JSSC 1995, Sections II and III). In
that paper's small-signal frame, a start displaced by c on both nodes and by d
between them lands on the side of d for a metastable-line slope g > 0 as long
as |c| < d (1 + g) / (2 |1 - g|), which is never less than d/2. The
specification holds the common-mode step below a tenth of the differential
step, so the sign is right at any tilt.

The cm_step bench (`benches/cm_step.sp`) drives the core with the eq_latch
bench's sources, at 0.32 V input common mode, after a -30 mV decision, with
latch loads of 10/20 and 20/10 fF. The metastable point is the operating point
with EN high at zero input and LP joined to LN, as a lasting equalizer would
hold them. Each load order runs 0, +2 and -2 mV. The interval runs from EN's
rise to the moment EQ has fallen to a tenth of the supply, when the latch is
free. The common-mode step is (LP + LN)/2 of the zero-input run at that moment
against the metastable point, in two parts: EN's part, the equalized level 250
ps before EQ starts to fall (where eq_residual is read), and the release's
part, from there to the end of the interval. The differential step is LP - LN
of each signed run less that of the zero-input run, so that the release charge
is not counted as signal, and the smaller sign is used. An input of 2 mV is
inside the offset row's limit and well above the noise, and keeps preamp and
latch linear over the interval: the two signs agree within 0.4 %. The figure
cm_step_ratio is the magnitude of the sum of both parts over the differential
step, and its row, cm_step, allows 0.1.

The table gives the worse load order at each corner on the final two-stage
core, drawn and extracted with capacitance (`signoff sim signoff/yarcol.toml
cm_step` within a run of the comparator's benches at every corner,
2026-12-26); the single-stage core read 1.55 to 5.40 (doc/attempts/cm_step.md).

| corner | EN's part (mV) | release's part (mV) | differential step (mV) | cm_step_ratio |
|---|---|---|---|---|
| tt | -3.34 | +7.81 | 4.57 | 0.98 |
| ss_cold | +2.07 | +6.82 | 3.91 | 2.28 |
| ff_hot | -4.39 | -4.77 | 5.95 | 1.54 |
| sf_cold | +1.58 | +4.89 | 3.26 | 1.98 |
| fs_cold | -0.48 | +9.51 | 3.83 | 2.36 |

The row is missed at every corner, by 10 to 24 times, and stands in
signoff/pending. The second stage raised the differential step and the release
of EQ with EQB now lifts the common mode rather than dropping it; the release's
part still leads, except at ff_hot, where both edges pull the same way. The
other input common modes and previous state were not run.
