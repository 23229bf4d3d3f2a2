# Agreement missed a late model at large steps

The agreement figure compared model and transistors from the update before the first move to one update after the fine code first turned back. On the nominal model of tests/test_agreement.py, a model whose decisions came one update later scored 33% for a 6-code step, 21% for 9.5 codes and 16% for 12.5 codes. The extra update shows as an overshoot of one more code at each turn, so its share of the step falls as the step grows, and at 12.5 codes it passed the 20% limit.

## Fix

The compared span now ends one update after the third turn of the reference's fine code, which covers the approach and one whole dither cycle after it. There the late model drifts a further code out of phase. At 6, 9.5 and 12.5 codes it now scores 67%, 42% and 32%, a fine step off by a factor of 2 scores 60% or more, and the nominal model agrees with itself to 0%. The tests run at all three steps.

The model's own added latency (0, 1 or 2 updates) is now taken from the transistor trace by choosing the one that agrees best, so agreement_pct judges the shape of the response and the line, not the latency.
