# Calibration failed after the range shift on the measured tables

The range shift moves a search result at positions 13 to 15, 23 to 25 or 33 to 35 into the band above, as tap 3 to 5. On the first-cut line a band is 25 to 31 ps shorter than ten taps (tt and ff model bench tables), so the re-expressed tap sat about 2.3 coarse steps early. Calibration then tracked the fine code to 63, held it there for 12 updates and set cal_fail.

The logic bench cold starts on the interim tables (model, tests/cases/line_tables, 3.0 to 5.0 GHz) failed at 22 of 81 starts: tt 3.0 GHz with the bands 1.5 steps shorter, ss 4.25 and 4.5 GHz, and ff 3.0, 3.25, 3.75 and 4.0 GHz.

After a range shift that changes the band, the logic now reads one decision at the new tap and slews one tap every four updates toward the transition before it calibrates. All 81 starts then locked, with the bands as measured and 1.5 steps longer or shorter.

The slew has since been replaced by a search in the new band that ends at the same taps (doc/logic.md, Range shift).
