.. ---------------------------------------------------------------------------
.. design_review.rst  review findings on the column plan
.. ---------------------------------------------------------------------------

=====================================
Yarcol column: design review findings
=====================================

1. Scope
========

The column plan was reviewed before design work by reviewers who had no part in
it and worked from the requirements and the plan alone. They traced concrete
cases by hand (headroom, range, start-up and timing at the worst corner, budgets,
the logic's sequences and the CPU time of the longest run). Nothing was simulated
in the review itself. The plan was then revised, and a second reading of the
revised plan added cases S1 to S3. The first cut on transistors was then read
the same way (its netlists, benches, pending list and waveforms), which added
findings R1 to R9 in section 3.

Each row below gives the failing case, its severity, the fix taken in the design,
and the bench or run that covers it. Bench names are those of
``signoff/yarcol.toml``. "Not yet run" marks a covering run that does not exist
yet; such a part is also listed in ``signoff/pending``.

2. Findings
===========

The table lists every finding with the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - The SAR table registered a decision at phi2, before the MSB was decided.
       A stale DOUT of 1 from the previous frame set bit 4, the early stop
       fired, and every later frame read 16. An unknown DOUT after power-up
       spread into DAC and CODE.
     - Blocks codes and the reset test
     - phi2 registers nothing; phi3 to phi7 register the previous low half's
       decision; reset and RUN low give phi0's outputs; the SR stage starts in
       a defined state.
     - ``column`` runs the frame sequence 1, 0, 16, 0, 15 at all five
       corners; ``logic_bench`` (benches/logic/bench_tb.sv) runs it around the
       model, with the planted fault tests/faults/msb_early.patch (MSB
       registered one edge early) caught; ``logic_reset``
       (benches/logic/reset_tb.sv) counts unknown outputs after reset with DOUT
       unknown until the first decision: 0.
   * - O1, L2
     - At 1.71 V and -20 C a mid-rail CMOS equalizer is below threshold at the
       latch's metastable point while the latch devices conduct, so the
       shorted state is unstable and a 19 mV input repeats the previous bit.
     - Blocks codes at ss_cold and sf_cold
     - Equalizer conductance at the metastable point at least three times
       (gm - g)/2 of the latch at every corner.
     - ``eq_latch`` at all five corners: residue at the end of EQ from either
       previous state, and ten alternating +-2 mV decisions with no repeat.
       The two previous states leave the same residue within 0.005 mV, but
       the residue itself is unmet (row ``eq_residual``, listed).
   * - O2, L3, B2
     - A long-channel pfet_01v8 input pair has too little headroom at an input
       common mode of 0.60 V at cold, and an lvt pair with its well on its
       source triodes at 0.01 V against the diode loads.
     - Blocks codes (counts 13 to 16) and offset_2to1
     - Headroom window written into the budgets; flavour, length and well of
       the pair chosen to fit it.
     - ``preamp_op`` at all five corners; ``offset`` at CM 0.02 and 0.62 V.
   * - L5, B2
     - The skewed corner cards were read backwards, so the worst write point
       (slow access NMOS against a fast pull-up, cold, 1.71 V) was never run.
     - Erodes margin
     - Corner fs_cold replaces fs_hot.
     - ``cell_write`` at all five corners; ``column`` write and read-back at
       fs_cold.
   * - L4
     - The half unit as two series MIMs leaves a node touched only by
       capacitors: a singular matrix or an arbitrary start.
     - Blocks codes
     - The half unit is two MIMs switched in opposite directions, each plate
       driven, sized so that the kit's dw cancels.
     - ``thresholds``: a log free of singular-matrix messages (row
       ``dac_singular``) and the DH step (row ``dh_step``, unmet at the
       capacitor corners, listed).
   * - B1
     - 13.5 Cu of RL padding is not whole units, and a compact RL against a
       long CL wire differs by about 4 fF (6 mV at the MSB trial).
     - Blocks codes at count 16
     - Half-area MIM in the padding; RL drawn and loaded as CL's twin.
     - ``thresholds``: each trial's error against the midpoint.
   * - O3
     - When WADDR and WDATA change on one edge, WBL flips before the decoded
       WWL falls and the previous row is overwritten. d_cosim switches both at
       once, so the column bench cannot see it.
     - Blocks read-back in silicon
     - WBL and WBLB launch at the rising edge; WWL is a clock-gate pulse in
       the CLK-low half. See also S1.
     - ``make routed`` (outside CI, doc/logic.md): write and read-back of
       consecutive rows on the routed gate netlist at ff_hot and ss_cold, no
       failed write or read; routed order of WWL against WBL at both library
       corners (flow/write_order.tcl), bit lines settled 12.05 ns before WWL
       rises and WWL fallen 24.88 ns before they next move.
   * - O4
     - Equalizer release charge (unequal overlaps, EQB one inverter late)
       leaves 0.5 to 1.3 mV at the input, its sign following the load order.
     - Erodes offset_2to1
     - EQ and EQB paths of equal depth, overlaps balanced.
     - ``eq_latch`` zero-input release at 10/20, 20/10 and 15/15 fF (row
       ``eq_release``, unmet at ff_hot, listed); ``offset`` in both load
       orders.
   * - O5, B3
     - The decision budget did not close before capacitor mismatch and noise,
       and the input pair's gate capacitance was left out of the 45 Cu.
     - Erodes margin
     - Budget closes for comparator sigma up to 4.0 mV (goal 4.0, target
       3); the 45 Cu counts the input pair.
     - ``offset`` (40 samples); ``make column-mismatch``, the whole column over
       40 samples at 1.71 V: no wrong code, smallest trial margin 15.68 mV
       (doc/column_mismatch.md).
   * - B4
     - The synthesised netlist has no clock tree and the latch's injection
       pair was left out, so power was under-estimated.
     - Erodes margin
     - Budget recomputed with levers; CLK through a kit buffer.
     - ``power`` on the synthesised netlist, 112.3 uW at tt; on the routed
       netlist with its clock tree (``make routed``) 139.5 uW, over the 120 uW
       limit and listed as routed_power in signoff/pending.
   * - B5
     - About 26 column-length runs and 50 comparator runs take about 2 h in
       series.
     - Erodes the 30-minute aim
     - Benches run side by side; faults aim at short benches; one column deck
       of at most 24 conversions.
     - One timed whole CI run on a clean clone, 21.5 minutes on 8 cores and 87.8 CPU-minutes;
       each bench's minutes in the README.
   * - Resolve probe
     - Resolution was timed from EQ release, but EQ was internal to the latch;
       timed from EN it adds up to 3 ns at ss_cold.
     - Blocks resolve on the extracted core
     - EQ is a port of comparator_core, labelled in the layout's top cell.
     - ``resolve`` on the drawn core extracted (the column's configuration
       gives the core its layout key), 3.88 ns at ss_cold, -20 C, met (EQ is
       labelled in the drawn core's top cell).
   * - S1
     - A write of row 3 followed by row 4: row 3's WWL pulse ends on the edge
       that launches row 4's data, so WBL may flip before WWL is low and row 3
       takes row 4's data.
     - Blocks read-back in silicon
     - WBL, WBLB and the row select are held one cycle past the pulse; WE is
       taken every second cycle and an early one sets WERR.
     - ``column`` writes all 16 rows in turn and reads them back; the routed
       order at both library corners by ``make routed`` (see O3).
   * - S2
     - The bias is off while RUN is low, and the MSB decision came 87.5 ns
       after RUN rises. With 400 fF on the IBIAS wire the bias needs about
       160 ns, so a first count of 16 can read 15 or less.
     - Blocks codes after a RUN pause
     - phi0 is held 8 cycles (200 ns) after RUN rises; the IBIAS wire load is
       budgeted at 0.4 pF.
     - ``bias_startup`` at all five corners (the bias parks IBIAS in a twin
       diode while RUN is low, so the wire keeps its level); ``column``
       converts count 16 first after RUN rises.
   * - S3
     - The power row had no defined count, and at count 16 the search stops
       after the MSB, so the latch's share is a fifth of its usual value.
     - Erodes the power row
     - Power is measured at count 15 with all weights 1 (five EN pulses) and
       at count 16; the larger counts.
     - ``power`` prints both.

3. Review of the first cut
==========================

The table lists the findings on the first cut with the test or run that covers
each. Figures are from the schematic core at the five corners (2026-12-25)
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Offset sigma 9.82 mV against 5 mV: the budget was never split by device
       group, and the latch halves reached the input through a gain of about 3.
     - Blocks offset_sigma and the column's margin
     - Pair 96/0.18, loads at L = 1, injection 18/0.25, preamp output reset;
       a per-group table (doc/comparator.md). Sigma is 6.07 mV on the drawn
       core extracted (2026-12-26), still unmet: the latch halves lead (3.1 and
       2.5 mV) and more preamp gain failed CL settling or left a decision
       undecided (doc/attempts/offset_sigma.md).
     - ``offset`` (40 samples); ``make mismatch-shares``; ``make
       column-mismatch`` (doc/column_mismatch.md).
   * - R2
     - Resolve was timed from EQ release, so a slow EQ pulse could push DOUT
       past the registering edge unseen.
     - Hides a frame-timing failure
     - Own row resolve_frame, EN rising to DOUT at full level, at most 10 ns.
     - ``resolve`` prints both times: EN to DOUT 6.85 ns at worst (ss_cold,
       -20 C), drawn core extracted, 2026-12-26.
   * - R3
     - The noise bench left out the injection pair, latch and equalizer, and
       counted its own source resistors.
     - Understates an unmet row
     - Estimate at the equalize phase across LP - LN, referred by the in-band
       gain, source resistors silent; per-group table.
     - ``noise`` at all five corners on the drawn core extracted: 0.485 mV rms
       at worst (ff_hot), met.
   * - R4
     - The +-30 mV kick that sets the previous decision was smaller than an
       offset above 30 mV, so a sample's two sides could start alike.
     - Corrupts offset_sigma
     - Kick of +-100 mV, beyond the widest window (+-64 mV); the kick's own
       decision checked on DOUT and the latch nodes, else undecided.
     - tests/test_offset_search.py (series_40mv, kick_short); on the schematic
       core with 40 mV in series with INP at tt, all six cases read 40.5 to
       41.1 mV, so both previous states were reached.
   * - R5
     - eq_residual was read at EQ's 0.9 VDD point, after the release had begun.
     - Row measured the wrong event
     - Read 250 ps before EQ's 90 % point; EQ and EQB of equal depth.
     - ``eq_latch`` at all five corners; the row is unmet (0.002 to 0.20 mV on
       the drawn core extracted, fs_cold worst), listed.
   * - R6
     - CI may run on 2 cores within 120 minutes.
     - CI may stop landing
     - Whole run under 160 CPU-minutes; mismatch samples run only the signed
       case; faults on short benches.
     - The README's table of runs and CPU-minutes from one whole run: 383
       CPU-minutes at 9ca603c, unmet, listed as cpu_budget in signoff/pending.
   * - R7
     - The comparator cells and cim_cell were grids of devices with net labels.
     - Blocks review
     - Leaf cells drawn in xschem with wires and the reasons for their sizes;
       netlists compared device by device with the first cut before the resize.
     - Reading each cell in xschem.
   * - R8
     - The step at the gates was about 39 mV a count, and a larger pair couples
       more.
     - Erodes the decision margin
     - Not fixed: with the 96/0.18 pair the step is 34.7 mV at tt (margins 16.2
       to 17.3 mV). Padding retuned to 40 mV raised count 16's common mode to
       0.75 V and failed RL settling, so the padding stays (listed as
       gate_step; five attempts in doc/attempts/gate_step.md).
     - ``thresholds`` prints the step for counts 1, 8 and 15 and the smallest
       margin.
   * - R9
     - Sub-millivolt figures were judged at the default tolerance, the search
       ended on a 0.25 mV step, and an undecided latch was looked for on DOUT
       only.
     - A row reads better than the circuit is
     - Tolerances from a convergence check (doc/convergence.md); search steps of
       0.125 mV (corner) and 0.5 mV (sample); undecided read on the latch nodes.
     - ``offset`` and ``eq_latch``: offset_2to1 on the drawn core, extracted,
       1.88 mV at worst (ff_hot and fs_cold), met (whole run of 2026-12-26); 1.63 mV
       on the schematic core before the neutralizing MIMs.

4. Review of the drawn core, the model and the logic
====================================================

The landed column with its drawn core, model and logic was read the same way,
with short runs on copies at the corner crossings and one whole run on a clean
clone; it added findings R10 to R17. Rows R10 to R13 concern the comparator and
are covered below; R14 to R17 (model at every decision, power on the routed
logic, the metastable-line tool, a first run with an empty HOME) are not worked
yet and stand in ``signoff/pending`` where they bear on a row. Figures are
those of the README's results (drawn core extracted, 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R10
     - At fs, 85 C (no locked corner) the equalizer no longer held the latch:
       eq_residual 16 to 33 mV, eq_repeats 9, offset_2to1 up to 9.9 mV on the
       extracted core; the preamp pair kept 0.098 V of V_SD at fs, 1.71 V, 85 C.
     - Blocks offset_2to1 and the codes' margin inside the range
     - Equalizer twice as wide (2.52/0.15 nfet, 1.68/0.35 pfet, lvt), the EQB
       driver sized to release with EQ; the preamp's loads as lvt nfets (pair
       V_SD 0.185 V there). The skewed corners at 85 C, both supply ends,
       are rows of their own.
     - ``eq_latch``, ``offset`` and ``preamp_op`` rows eq_residual_hot,
       eq_repeats_hot, eq_release_hot, offset_2to1_hot, preamp_pair_hot,
       preamp_tail_hot, preamp2_hot; ``make crossings`` (doc/crossings.md).
   * - R11
     - The noise row integrated LP - LN to 250 MHz, though the equalizer's and
       latch's noise is sampled at EQ's release with the node's full bandwidth,
       and referred it by the static gain.
     - The noise row may read 2 to 3 times low
     - Two parts: the stages' noise over the decision window, and the
       equalizer's, injection pair's and latch's noise to 400 GHz (checked to
       800 GHz), both referred by the gain that a transient measures at the
       decision (doc/comparator.md, section 3).
     - ``noise`` (benches/noise.py, benches/noise_gain.sp) with its
       known-answer tests (tests/test_noise_gain.py): 0.287 mV rms at worst.
   * - R12
     - Offset sigma 5.83 mV against 5 (95 % interval of a 40-sample sigma
       about -18 % to +28 %); the latch halves led behind a gain of about 4.
     - Blocks offset_sigma; least column margin 2.8 sigma at 1.71 V
     - A second gain stage, preamp2 (24/0.18 pair, 5 uA), ahead of the latch;
       both stages reset after each decision. The latch halves' shares fell
       below the input pair's (doc/comparator.md, section 2).
     - ``offset`` row offset_sigma: 3.85 mV on the drawn core, extracted;
       ``make mismatch-shares``; ``make column-mismatch`` (doc/column_mismatch.md).
   * - R13
     - Unequal latch loads still added offset on the extracted core (0.066 mV
       a femtofarad at tt); the twins' capacitances differed by 12 %, and the
       latch halves and injection pair were mirrored, not interdigitated.
     - Erodes offset_2to1 and the claim that sets the design apart
     - Core redrawn with every matched group interdigitated or common-centroid
       with end dummies and every twin within 2 % (doc/comparator.md, section
       5); release charge balanced with EQ and EQB released together; more
       gain ahead of the latch. The common-mode step at LP and LN is measured
       as a row.
     - ``offset`` row offset_2to1: 0.875 mV at worst; ``cm_step``
       (2.36 at fs_cold, unmet, pending); ``eq_latch`` row eq_release (1.51 mV,
       unmet, pending).
