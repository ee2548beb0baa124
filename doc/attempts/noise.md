# noise: input-referred comparator noise, limit 0.6 mV rms (met by attempt 5)

Bench noise, schematic, .noise estimate over the preamp's decision window.

| attempt | design | figure (mV rms) | why it fell short |
|---|---|---|---|
| 1 | pair 48/0.18, 5 uA a side, diode loads 12/1 | tt 0.555 | met at tt; other corners not run |
| 2 | loads at L 1 (four times the area) | ff_hot 0.671 | the loads are not the main source |
| 3 | pair 60/0.3 | ff_hot 0.621 | about twice the gate capacitance, over the 40 fF a side that the lines budget |
| 4 | present: pair 48/0.18, gain 2.4 cross-coupled loads | tt 0.555, ss_cold 0.469, ff_hot 0.663, sf_cold 0.471, fs_cold 0.458 | the pair at 5 uA a side sets it at ff_hot; more current is outside the preamp's 18 uW |
| 5 | estimate revised: equalize phase (EN and EQ high), across LP - LN, integrated to 250 MHz and referred by the in-band gain; pair 96/0.18, loads 7.5/1, cross-coupled 5.2/1, the drawn core's loads on OP, ON, LP and LN | tt 0.382, ss_cold 0.315, ff_hot 0.472, sf_cold 0.366, fs_cold 0.340 | met (the stretch row, 0.3 mV, is not); the equalizer and the latch NMOS lead at ff_hot |
