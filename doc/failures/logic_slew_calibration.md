# Calibration held the fine code at 0 after a slew

A preset start with no calibrated k slews and then calibrates at the reversal tap. At ss 3.0 GHz the preset at band 0 tap 0 fine 0 tracked up to fine 21 before its 24 decisions of one sign, slewed to tap 8, and the lock point at tap 8 lay below fine 0 because k is 30 there. Calibration held the code at 0 and set cal_fail.

The three presets near 0.5 T on the ss tables (logic bench, model, 3.0 GHz) failed this way.

At the reversal the logic now picks the calibration tap from the fine code. Slewing up to a late decision, it calibrates at the tap below when the code is under 32, and slewing down to an early decision, at the tap above when the code is 32 or more. The lock point then lies within k codes of the fine code on the side where the range is. The three presets locked at 146 and 147 updates.

The slew has since been removed. The search in the new band after a range shift ends at the taps that this rule chose, because it reads at fine 32 (doc/logic.md, Range shift).
