* ---------------------------------------------------------------------------
* settle  line settling and kickback through three conversions
* ---------------------------------------------------------------------------
* Counts 15, 16 and 8 on the column netlist, the control's outputs typed out
* as the logic drives them, one EN pulse in each CLK-low half. The DAC steps
* down and up: 16 8 12 14 15, 16 alone, 16 8 12 10 9. A second run holds EN
* low, so that the difference of the two is the comparator's kickback.

.include $ROOT/column/cim_array.sp
.include $ROOT/column/column.sp

.subckt column_comparator INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
Xcore INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS comparator_core
.ends column_comparator

* ---------------------------------- supply ----------------------------------
Vdd      vdd     0 {vdd}
Vdd_buf  vdd_buf 0 {vdd}
Ibias    ibias   0 2.5u
Rbias    ibias   0 10meg

* --------------------------------- timing ----------------------------------
* frames of 8 cycles of 25 ns; cycle k starts at f + 25k, CLK falls 12.5 ns
* later. A long first reset lets the bias settle.
.param f0=100n f1=300n f2=500n tr=100p rs=100
.csparam f0={f0} f1={f1} f2={f2} rail={vdd}

* ----------------------------- control outputs -----------------------------
* reset in cycle 0; evaluate (word lines, MSB, DH) from CLK falling in cycle 1
Vrstc  rstc_s 0 PULSE({vdd} 0 {f0+25n} {tr} {tr} {175n-tr} 200n)
Vwin   win_s  0 PULSE(0 {vdd} {f0+37.5n} {tr} {tr} {162.5n-tr} 200n)
Vdh    dh_s   0 PULSE({vdd} 0 {f0+37.5n} {tr} {tr} {162.5n-tr} 200n)

* count 15 and 16: rows 8 to 14; count 16: row 15
Vrwl8  rwl8_s  0 PWL(0 0 {f0+37.5n} 0 {f0+37.5n+tr} {vdd} {f0+200n} {vdd} {f0+200n+tr} 0
+                    {f1+37.5n} 0 {f1+37.5n+tr} {vdd} {f1+200n} {vdd} {f1+200n+tr} 0)
Vrwl15 rwl15_s 0 PWL(0 0 {f1+37.5n} 0 {f1+37.5n+tr} {vdd} {f1+200n} {vdd} {f1+200n+tr} 0)

* trial codes: the MSB stays only at count 16
Vdac4  dac4_s 0 PWL(0 0 {f0+37.5n} 0 {f0+37.5n+tr} {vdd} {f0+75n} {vdd} {f0+75n+tr} 0
+                   {f1+37.5n} 0 {f1+37.5n+tr} {vdd} {f1+200n} {vdd} {f1+200n+tr} 0
+                   {f2+37.5n} 0 {f2+37.5n+tr} {vdd} {f2+75n} {vdd} {f2+75n+tr} 0)
Vdac3  dac3_s 0 PWL(0 0 {f0+75n} 0 {f0+75n+tr} {vdd} {f0+200n} {vdd} {f0+200n+tr} 0
+                   {f2+75n} 0 {f2+75n+tr} {vdd} {f2+200n} {vdd} {f2+200n+tr} 0)
Vdac2  dac2_s 0 PWL(0 0 {f0+100n} 0 {f0+100n+tr} {vdd} {f0+200n} {vdd} {f0+200n+tr} 0
+                   {f2+100n} 0 {f2+100n+tr} {vdd} {f2+125n} {vdd} {f2+125n+tr} 0)
Vdac1  dac1_s 0 PWL(0 0 {f0+125n} 0 {f0+125n+tr} {vdd} {f0+200n} {vdd} {f0+200n+tr} 0
+                   {f2+125n} 0 {f2+125n+tr} {vdd} {f2+150n} {vdd} {f2+150n+tr} 0)
Vdac0  dac0_s 0 PWL(0 0 {f0+150n} 0 {f0+150n+tr} {vdd} {f0+200n} {vdd} {f0+200n+tr} 0
+                   {f2+150n} 0 {f2+150n+tr} {vdd} {f2+200n} {vdd} {f2+200n+tr} 0)

* EN in the CLK-low half of cycles 2 to 6; count 16 stops after cycle 2
Ven    en_p   0 PWL(0 0
+ {f0+62.5n} 0 {f0+62.5n+tr} {vdd} {f0+75n-tr} {vdd} {f0+75n} 0
+ {f0+87.5n} 0 {f0+87.5n+tr} {vdd} {f0+100n-tr} {vdd} {f0+100n} 0
+ {f0+112.5n} 0 {f0+112.5n+tr} {vdd} {f0+125n-tr} {vdd} {f0+125n} 0
+ {f0+137.5n} 0 {f0+137.5n+tr} {vdd} {f0+150n-tr} {vdd} {f0+150n} 0
+ {f0+162.5n} 0 {f0+162.5n+tr} {vdd} {f0+175n-tr} {vdd} {f0+175n} 0
+ {f1+62.5n} 0 {f1+62.5n+tr} {vdd} {f1+75n-tr} {vdd} {f1+75n} 0
+ {f2+62.5n} 0 {f2+62.5n+tr} {vdd} {f2+75n-tr} {vdd} {f2+75n} 0
+ {f2+87.5n} 0 {f2+87.5n+tr} {vdd} {f2+100n-tr} {vdd} {f2+100n} 0
+ {f2+112.5n} 0 {f2+112.5n+tr} {vdd} {f2+125n-tr} {vdd} {f2+125n} 0
+ {f2+137.5n} 0 {f2+137.5n+tr} {vdd} {f2+150n-tr} {vdd} {f2+150n} 0
+ {f2+162.5n} 0 {f2+162.5n+tr} {vdd} {f2+175n-tr} {vdd} {f2+175n} 0)

* held low for the second run, which sees the lines without the comparator
ven_on en_on  0 1
Ben    en_s   0 v = v(en_p)*v(en_on)

* source resistance of the logic's outputs
Rrstc  rstc_s  rstc  {rs}
Rwin   win_s   win   {rs}
Rdh    dh_s    dh    {rs}
Rrwl8  rwl8_s  rwl8  {rs}
Rrwl15 rwl15_s rwl15 {rs}
Rdac4  dac4_s  dac4  {rs}
Rdac3  dac3_s  dac3  {rs}
Rdac2  dac2_s  dac2  {rs}
Rdac1  dac1_s  dac1  {rs}
Rdac0  dac0_s  dac0  {rs}
Ren    en_s    en    {rs}

* --------------------------------- column ----------------------------------
* word lines 0 to 7 on evaluate, 8 to 14 on rwl8; no writes
Xcolumn rstc win win win win win win win win rwl8 rwl8 rwl8 rwl8 rwl8 rwl8
+ rwl8 rwl15 dac0 dac1 dac2 dac3 dac4 dh en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vdd ibias dout vdd vdd_buf 0 column

* weights all 1
.ic v(xcolumn.xarray.xcell0.qb)=0 v(xcolumn.xarray.xcell1.qb)=0
+ v(xcolumn.xarray.xcell2.qb)=0 v(xcolumn.xarray.xcell3.qb)=0
+ v(xcolumn.xarray.xcell4.qb)=0 v(xcolumn.xarray.xcell5.qb)=0
+ v(xcolumn.xarray.xcell6.qb)=0 v(xcolumn.xarray.xcell7.qb)=0
+ v(xcolumn.xarray.xcell8.qb)=0 v(xcolumn.xarray.xcell9.qb)=0
+ v(xcolumn.xarray.xcell10.qb)=0 v(xcolumn.xarray.xcell11.qb)=0
+ v(xcolumn.xarray.xcell12.qb)=0 v(xcolumn.xarray.xcell13.qb)=0
+ v(xcolumn.xarray.xcell14.qb)=0 v(xcolumn.xarray.xcell15.qb)=0

* -------------------------------- analysis --------------------------------
* a 0.1 ns step bound for the latch's decisions, as in the column bench;
* reltol 1e-5 moves every figure by 0.005 mV or less (tt, 2026-12-26; the
* step bound was not varied)
.option method=gear reltol=1e-4
.save v(xcolumn.cl) v(xcolumn.rl) v(dout)

.control
* ---------------------------------- times -----------------------------------
* made before the first run, so that both runs read them
* DAC edges of each frame (cycle starts, and evaluate at 37.5 ns), each with
* the edge that ends its trial; count 16 has the MSB edge alone
let edge = vector(11)
let next = vector(11)
let offsets = vector(5)
let offsets[0] = 37.5n
let offsets[1] = 75n
let offsets[2] = 100n
let offsets[3] = 125n
let offsets[4] = 150n
let k = 0
while k < 5
  let edge[k] = f0 + offsets[k]
  let edge[k + 6] = f2 + offsets[k]
  if k < 4
    let next[k] = f0 + offsets[k + 1]
    let next[k + 6] = f2 + offsets[k + 1]
  else
    let next[k] = f0 + 200n
    let next[k + 6] = f2 + 200n
  end
  let k = k + 1
end
let edge[5] = f1 + 37.5n
let next[5] = f1 + 200n

* EN rises and the decisions they should give: count 15 0 1 1 1 1, count 16
* 1, count 8 0 1 0 0 0
let en_rise = vector(11)
let expected = vector(11)*0
let k = 0
while k < 5
  let en_rise[k] = f0 + 62.5n + 25n*k
  let en_rise[k + 6] = f2 + 62.5n + 25n*k
  let k = k + 1
end
let en_rise[5] = f1 + 62.5n
let expected[1] = 1
let expected[2] = 1
let expected[3] = 1
let expected[4] = 1
let expected[5] = 1
let expected[7] = 1

* -------------------------------- EN pulsing --------------------------------
tran 0.02n 700n 0 0.1n
linearize v(xcolumn.cl) v(xcolumn.rl) v(dout)
set pulsing = "$curplot"
let cl = v(xcolumn.cl)
let rl = v(xcolumn.rl)

* RL 10 ns after the edge's midpoint and CL as EN rises (the decision of that
* trial), each against its level 0.2 ns before the next edge, EN still high, so
* the decision's own kick counts against it; and CL - RL as EN rises against
* its level before the next edge, which is what the decision sees (both lines
* move together through the input pair's common source). The *_pulsed_mv
* figures and split_settle_mv read the trials whose lines are within a count
* (40 mV at 1.8 V, with the supply) of each other at the read, the decisions
* that a settling error can turn; trials farther apart, where the input pair
* is steered hard and its common source drags the lines by millivolts for
* tens of nanoseconds, are printed as *_all_mv.
* RL to CL coupling at the trial edges, which move RL alone, from both lines
* 10 ns after this edge and the one before.
let rl_settle_pulsed_mv = 0
let cl_settle_pulsed_mv = 0
let split_settle_mv = 0
let rl_settle_all_mv = 0
let cl_settle_all_mv = 0
let near_trials = 0
let rl_to_cl_pct = 0
let count_v = 0.04*rail/1.8
let k = 0
while k < 11
  let t_read = edge[k] + 50p + 10n
  let t_decide = en_rise[k]
  let t_final = next[k] - 0.2n
  meas tran rl_read find rl at=$&t_read
  meas tran cl_read find cl at=$&t_read
  meas tran cl_decide find cl at=$&t_decide
  meas tran rl_decide find rl at=$&t_decide
  meas tran rl_final find rl at=$&t_final
  meas tran cl_final find cl at=$&t_final
  let rl_error = 1000*abs(rl_read - rl_final)
  let cl_error = 1000*abs(cl_decide - cl_final)
  let split_error = 1000*abs((cl_decide - rl_decide) - (cl_final - rl_final))
  if rl_error > rl_settle_all_mv
    let rl_settle_all_mv = rl_error
  end
  if cl_error > cl_settle_all_mv
    let cl_settle_all_mv = cl_error
  end
  if abs(cl_read - rl_read) < count_v
    let near_trials = near_trials + 1
    if rl_error > rl_settle_pulsed_mv
      let rl_settle_pulsed_mv = rl_error
    end
    if cl_error > cl_settle_pulsed_mv
      let cl_settle_pulsed_mv = cl_error
    end
    if split_error > split_settle_mv
      let split_settle_mv = split_error
    end
  end
  if k <> 0 & k <> 5 & k <> 6
    let t_before = edge[k - 1] + 50p + 10n
    meas tran rl_before find rl at=$&t_before
    meas tran cl_before find cl at=$&t_before
    let ratio = 100*abs((cl_read - cl_before)/(rl_read - rl_before))
    if ratio > rl_to_cl_pct
      let rl_to_cl_pct = ratio
    end
  end
  let k = k + 1
end
* counts 15, 16 and 8 end on five trials within a count: fewer means the lines
* are not where the codes put them, and no figure
if near_trials = 5
  echo "rl_settle_pulsed_mv = $&rl_settle_pulsed_mv"
  echo "cl_settle_pulsed_mv = $&cl_settle_pulsed_mv"
  echo "split_settle_mv = $&split_settle_mv"
else
  echo "near_trials = $&near_trials"
  echo "rl_settle_pulsed_mv = undecided"
  echo "cl_settle_pulsed_mv = undecided"
  echo "split_settle_mv = undecided"
end
echo "rl_settle_all_mv = $&rl_settle_all_mv"
echo "cl_settle_all_mv = $&cl_settle_all_mv"
echo "rl_to_cl_pct = $&rl_to_cl_pct"

* each decision, read as EN starts to fall
let wrong_decisions = 0
let k = 0
while k < 11
  let t_end = en_rise[k] + 12.4n
  meas tran decision find v(dout) at=$&t_end
  let high = 0
  if decision > rail/2
    let high = 1
  end
  if high <> expected[k]
    let wrong_decisions = wrong_decisions + 1
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong_decisions"

* -------------------------------- EN held low -------------------------------
* The same conversions with the comparator's latch idle: the difference of
* the runs is what EN and the decisions put on the lines.
alter ven_on dc = 0
tran 0.02n 700n 0 0.1n
linearize v(xcolumn.cl) v(xcolumn.rl)
let cl_idle = v(xcolumn.cl)
let rl_idle = v(xcolumn.rl)
let cl_kick = {$pulsing}.cl - cl_idle
let rl_kick = {$pulsing}.rl - rl_idle
let split_kick = cl_kick - rl_kick

* settling with the latch idle, as above; the MSB edges of counts 15 and 16
* (trials 0 and 5: evaluate, the largest step of both lines) give rl_settle_mv,
* RL 10 ns after the edge, and cl_settle_mv, CL at phi2 as EN would rise, each
* against its level before the next edge
let rl_settle_idle_mv = 0
let cl_settle_idle_mv = 0
let rl_settle_mv = 0
let cl_settle_mv = 0
let k = 0
while k < 11
  let t_read = edge[k] + 50p + 10n
  let t_final = next[k] - 0.2n
  meas tran rl_read find rl_idle at=$&t_read
  meas tran cl_read find cl_idle at=$&t_read
  meas tran rl_final find rl_idle at=$&t_final
  meas tran cl_final find cl_idle at=$&t_final
  let error = 1000*abs(rl_read - rl_final)
  if error > rl_settle_idle_mv
    let rl_settle_idle_mv = error
  end
  let error = 1000*abs(cl_read - cl_final)
  if error > cl_settle_idle_mv
    let cl_settle_idle_mv = error
  end
  if k = 0 | k = 5
    let t_phi2 = en_rise[k]
    meas tran cl_phi2 find cl_idle at=$&t_phi2
    if 1000*abs(rl_read - rl_final) > rl_settle_mv
      let rl_settle_mv = 1000*abs(rl_read - rl_final)
    end
    if 1000*abs(cl_phi2 - cl_final) > cl_settle_mv
      let cl_settle_mv = 1000*abs(cl_phi2 - cl_final)
    end
  end
  let k = k + 1
end
echo "rl_settle_idle_mv = $&rl_settle_idle_mv"
echo "cl_settle_idle_mv = $&cl_settle_idle_mv"
echo "rl_settle_mv = $&rl_settle_mv"
echo "cl_settle_mv = $&cl_settle_mv"

* kickback: the largest move of each difference while EN is high, from its
* value as EN starts to rise; and the kick left on each line at the next DAC
* edge, which the next trial starts from
let kick_cl_mv = 0
let kick_rl_mv = 0
let kick_split_mv = 0
let kick_left_mv = 0
let k = 0
while k < 11
  let t_start = en_rise[k]
  let t_end = en_rise[k] + 12.4n
  meas tran cl_start find cl_kick at=$&t_start
  meas tran rl_start find rl_kick at=$&t_start
  meas tran split_start find split_kick at=$&t_start
  meas tran cl_high max cl_kick from=$&t_start to=$&t_end
  meas tran cl_low min cl_kick from=$&t_start to=$&t_end
  meas tran rl_high max rl_kick from=$&t_start to=$&t_end
  meas tran rl_low min rl_kick from=$&t_start to=$&t_end
  meas tran split_high max split_kick from=$&t_start to=$&t_end
  meas tran split_low min split_kick from=$&t_start to=$&t_end
  let kick = 1000*abs(cl_high - cl_start)
  if 1000*abs(cl_low - cl_start) > kick
    let kick = 1000*abs(cl_low - cl_start)
  end
  if kick > kick_cl_mv
    let kick_cl_mv = kick
  end
  let kick = 1000*abs(rl_high - rl_start)
  if 1000*abs(rl_low - rl_start) > kick
    let kick = 1000*abs(rl_low - rl_start)
  end
  if kick > kick_rl_mv
    let kick_rl_mv = kick
  end
  let kick = 1000*abs(split_high - split_start)
  if 1000*abs(split_low - split_start) > kick
    let kick = 1000*abs(split_low - split_start)
  end
  if kick > kick_split_mv
    let kick_split_mv = kick
  end
  let k = k + 1
end
let k = 0
while k < 11
  let t_final = next[k] - 0.2n
  meas tran cl_left find cl_kick at=$&t_final
  meas tran rl_left find rl_kick at=$&t_final
  if 1000*abs(cl_left) > kick_left_mv
    let kick_left_mv = 1000*abs(cl_left)
  end
  if 1000*abs(rl_left) > kick_left_mv
    let kick_left_mv = 1000*abs(rl_left)
  end
  let k = k + 1
end
echo "kick_cl_mv = $&kick_cl_mv"
echo "kick_rl_mv = $&kick_rl_mv"
echo "kick_split_mv = $&kick_split_mv"
echo "kick_left_mv = $&kick_left_mv"
quit
.endc
