# A reference step during calibration left a wrong k or cal_fail

Calibration took k from f1 and f2 and went straight to tracking, so a lock point that moved between the two means was taken as part of the coarse step. A large move pushed f2 to a code limit and set cal_fail, which holds until software restarts the loop.

Case 23 of the logic bench (model, steps from 4.0 GHz at f1, at f2 and at the return to the found tap, on the tt, ss and ff tables) was run on the RTL before the change (commit b7bb50a). On the tt tables, where k is 24, a step to 3.97 GHz as f2 started gave k 27, to 4.03 GHz k 21, and to 3.8 and 4.2 GHz cal_fail. A step to 3.8 GHz during f1 gave k 16. On the ss tables the f2 steps gave k 33 and 12 against 30. 33 of the case's checks failed.

The codes now return to the found tap after f2, and the mean over one dither cycle there must lie within 2 codes of f1, or calibration runs again. A failed calibration searches once more before cal_fail. With the change all 36 steps locked with no cal_fail and k within 2 codes of the step between the calibration taps. The check ran calibration again in 20 of them, and 7 searched again (a first calibration that failed outright).
