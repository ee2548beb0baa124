# power: column power at 5 MS/s, tt, limit 120 uW

Bench power (benches/power.sp), count 15 (the larger), synthesised control,
comparator core drawn and extracted; each figure from `signoff sim
signoff/yarcol.toml power --corner tt` on the netlists of its day (2026-12-26).

The row was met at 112.3 uW on the single-stage comparator. The second gain
stage (preamp2, 5 uA, doc/attempts/offset_sigma.md) and the injection current
that preamp2's output level sets raised it to 123.6 uW, and 122.4 uW with the
final tail units (whole run of 92574da).

| attempt | design | figure (uW) | why it fell short |
|---|---|---|---|
| 1 | two-stage comparator as designed (preamp 10 uA, preamp2 5 uA, injection pair 18/0.25 at 6.2 uA a side) | 123.6 | preamp2's 9 uW and about 2 uW more injection current |
| 2 | injection pair 13.5/0.25 (4.7 uA a side) | 117.9 | met, but the extracted core's 2:1 offset at ff_hot then exceeded 1 mV, so the resolve bench's 1 mV input decided the wrong way there (resolve_frame unmeasured); 16/0.25 did the same; rejected |
| 3 | preamp tail 7.5 uA (four 1.5/0.5 units), injection 18/0.25 | 119.7 | met, and offset sigma 4.05 mV on the extracted core, but the reference line settled to 0.38 mV at sf_cold (rl_settle, limit 0.2): the slower preamp's common source drags the lines longer after the MSB edge; rejected |

The injection pair's current flows all the time the bias is on and goes to VDD
while EN is low (12.4 uA, 22 uW), so that OP2 and ON2 see no step; the control's
levers (port and hold buffers of the routed logic, clock gating, the stages and
injection off in the phases that decide nothing) are the next directions, with
the routed logic and its clock tree, whose figure was 139.5 uW on the
single-stage comparator (make routed, doc/logic.md) and was not re-run.
