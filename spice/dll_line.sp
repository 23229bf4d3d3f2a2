.subckt dll_line rxo clk_out band1 band0 tap3 tap2 tap1 tap0 fine5 fine4 fine3 fine2 fine1 fine0 upd rst vdd vss

* COARSE SEGMENTS
* Every coarse node drives the next cell and one tap_buf (tap buffer, band buffer or dummy), so
* every cell carries the same load whatever the codes.
xc1 rxo p1 vdd vss coarse_cell
xd1 p1 pd1 vdd vss tap_buf
xc2 p1 p2 vdd vss coarse_cell
xd2 p2 pd2 vdd vss tap_buf
xc3 p2 p3 vdd vss coarse_cell
xd3 p3 pd3 vdd vss tap_buf
xc4 p3 p4 vdd vss coarse_cell
xd4 p4 pd4 vdd vss tap_buf
xc5 p4 p5 vdd vss coarse_cell
xd5 p5 pd5 vdd vss tap_buf
xc6 p5 p6 vdd vss coarse_cell
xd6 p6 pd6 vdd vss tap_buf
xc7 p6 p7 vdd vss coarse_cell
xd7 p7 pd7 vdd vss tap_buf
xc8 p7 p8 vdd vss coarse_cell
xd8 p8 pd8 vdd vss tap_buf
xc9 p8 p9 vdd vss coarse_cell
xd9 p9 pd9 vdd vss tap_buf
xc10 p9 p10 vdd vss coarse_cell
xc11 p10 p11 vdd vss coarse_cell
xd11 p11 pd11 vdd vss tap_buf
xc12 p11 p12 vdd vss coarse_cell
xd12 p12 pd12 vdd vss tap_buf
xc13 p12 p13 vdd vss coarse_cell
xd13 p13 pd13 vdd vss tap_buf
xc14 p13 p14 vdd vss coarse_cell
xd14 p14 pd14 vdd vss tap_buf
xc15 p14 p15 vdd vss coarse_cell
xd15 p15 pd15 vdd vss tap_buf
xc16 p15 p16 vdd vss coarse_cell
xd16 p16 pd16 vdd vss tap_buf
xc17 p16 p17 vdd vss coarse_cell
xd17 p17 pd17 vdd vss tap_buf
xc18 p17 p18 vdd vss coarse_cell
xd18 p18 pd18 vdd vss tap_buf
xc19 p18 p19 vdd vss coarse_cell
xd19 p19 pd19 vdd vss tap_buf
xc20 p19 p20 vdd vss coarse_cell
xc21 p20 p21 vdd vss coarse_cell
xd21 p21 pd21 vdd vss tap_buf
xc22 p21 p22 vdd vss coarse_cell
xd22 p22 pd22 vdd vss tap_buf
xc23 p22 p23 vdd vss coarse_cell
xd23 p23 pd23 vdd vss tap_buf
xc24 p23 p24 vdd vss coarse_cell
xd24 p24 pd24 vdd vss tap_buf
xc25 p24 p25 vdd vss coarse_cell
xd25 p25 pd25 vdd vss tap_buf
xc26 p25 p26 vdd vss coarse_cell
xd26 p26 pd26 vdd vss tap_buf
xc27 p26 p27 vdd vss coarse_cell
xd27 p27 pd27 vdd vss tap_buf
xc28 p27 p28 vdd vss coarse_cell
xd28 p28 pd28 vdd vss tap_buf
xc29 p28 p29 vdd vss coarse_cell
xd29 p29 pd29 vdd vss tap_buf
xc30 p29 p30 vdd vss coarse_cell
xd30 p30 pd30 vdd vss tap_buf

* BAND SELECT
* A band change parks the section low, with clk_out high, until the new band has been latched.
xbb0 rxo bb0 vdd vss tap_buf
xbb1 p10 bb1 vdd vss tap_buf
xbb2 p20 bb2 vdd vss tap_buf
xbb3 p30 bb3 vdd vss tap_buf
xband bb0 bb1 bb2 bb3 bq0 bq1 t0 bqb0 bqb1 band0 band1 open holdb vdd vss band_mux

* TAPPED SECTION
xs1 t0 t1 vdd vss coarse_cell
xs2 t1 t2 vdd vss coarse_cell
xs3 t2 t3 vdd vss coarse_cell
xs4 t3 t4 vdd vss coarse_cell
xs5 t4 t5 vdd vss coarse_cell
xs6 t5 t6 vdd vss coarse_cell
xs7 t6 t7 vdd vss coarse_cell
xs8 t7 t8 vdd vss coarse_cell
xs9 t8 t9 vdd vss coarse_cell
xs10 t9 t10 vdd vss coarse_cell
xs11 t10 t11 vdd vss coarse_cell
xs12 t11 t12 vdd vss coarse_cell
xs13 t12 t13 vdd vss coarse_cell
xs14 t13 t14 vdd vss coarse_cell
xs15 t14 t15 vdd vss coarse_cell
* stands in for a sixteenth cell, so tap 15 is loaded like every other tap
xd31 t15 tend vdd vss tap_buf
xtb0 t0 tb0 vdd vss tap_buf
xtb1 t1 tb1 vdd vss tap_buf
xtb2 t2 tb2 vdd vss tap_buf
xtb3 t3 tb3 vdd vss tap_buf
xtb4 t4 tb4 vdd vss tap_buf
xtb5 t5 tb5 vdd vss tap_buf
xtb6 t6 tb6 vdd vss tap_buf
xtb7 t7 tb7 vdd vss tap_buf
xtb8 t8 tb8 vdd vss tap_buf
xtb9 t9 tb9 vdd vss tap_buf
xtb10 t10 tb10 vdd vss tap_buf
xtb11 t11 tb11 vdd vss tap_buf
xtb12 t12 tb12 vdd vss tap_buf
xtb13 t13 tb13 vdd vss tap_buf
xtb14 t14 tb14 vdd vss tap_buf
xtb15 t15 tb15 vdd vss tap_buf
xtap tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 en0 en1 en2 en3
+ en0b en1b en2b en3b k00 k01 k02 k03 k10 k11 k12 k13 k20 k21 k22 k23 k30 k31 k32 k33
+ k00b k01b k02b k03b k10b k11b k12b k13b k20b k21b k22b k23b k30b k31b k32b k33b tout vdd vss tap_mux

* TAP SELECT
* Tap t sits in row t%4 and column t/4, so a one-tap step is always a swap of row enables. The row
* latches open on clkr, two stages after tout, while both taps of the step are low. A column latch
* follows the code while its row is idle, and in the window only when the code stays in its row.
* Every row latch stores the complement, so its enable rises one inverter after the storage node.
* rst clears row 0's latches and sets the other rows', so reset lands on tap 0 without a clock.
xtdec tap3 tap2 tap1 tap0 rst e0 e0b e1 e1b e2 e2b e3 e3b c0 c0b c1 c2 c3 rstb vdd vss tap_decode
xrow0 e0b clkr clkrb rst en0b en0 vdd vss rst_latch
xrow1 e1b clkr clkrb rstb en1b en1 vdd vss set_latch
xrow2 e2b clkr clkrb rstb en2b en2 vdd vss set_latch
xrow3 e3b clkr clkrb rstb en3b en3 vdd vss set_latch
xcg0 en0b clkt e0 ck0 ck0b vdd vss col_gate
xcg1 en1b clkt e1 ck1 ck1b vdd vss col_gate
xcg2 en2b clkt e2 ck2 ck2b vdd vss col_gate
xcg3 en3b clkt e3 ck3 ck3b vdd vss col_gate
xcol00 c0b ck0 ck0b rst k00b k00 vdd vss rst_latch
xcol01 c1 ck0 ck0b rst k01 k01b vdd vss rst_latch
xcol02 c2 ck0 ck0b rst k02 k02b vdd vss rst_latch
xcol03 c3 ck0 ck0b rst k03 k03b vdd vss rst_latch
xcol10 c0 ck1 ck1b k10 k10b vdd vss sel_latch
xcol11 c1 ck1 ck1b k11 k11b vdd vss sel_latch
xcol12 c2 ck1 ck1b k12 k12b vdd vss sel_latch
xcol13 c3 ck1 ck1b k13 k13b vdd vss sel_latch
xcol20 c0 ck2 ck2b k20 k20b vdd vss sel_latch
xcol21 c1 ck2 ck2b k21 k21b vdd vss sel_latch
xcol22 c2 ck2 ck2b k22 k22b vdd vss sel_latch
xcol23 c3 ck2 ck2b k23 k23b vdd vss sel_latch
xcol30 c0 ck3 ck3b k30 k30b vdd vss sel_latch
xcol31 c1 ck3 ck3b k31 k31b vdd vss sel_latch
xcol32 c2 ck3 ck3b k32 k32b vdd vss sel_latch
xcol33 c3 ck3 ck3b k33 k33b vdd vss sel_latch

* FINE STAGE AND OUTPUT
* n1 to n4 take their loads from the early bank and n5 to out from the late bank
xfine tout fout th0 th1 th2 fq5 th4 th5 th6 fq0 fq1 lq2 uh0 uh1 uh2 lq5 uh4 uh5 uh6 fend vdd vss fine_stage
xdec fine5 fine4 fine3 fine2 fine1 fine0 tcb0 tcb1 tcb2 tcb4 tcb5 tcb6 fb5 fb2 fb1 fb0 vdd vss fine_decode
xbuf fout clk_out vdd vss out_buf

* CODE UPDATE
* The late bank follows the early bank while fout is high, so n5 to out change their loads only
* after the sampling edge has left the fine stage. Both banks latch decoded lines and drive them
* from the inverter next to the storage node, because one more stage put them behind the falling
* edge of a 5 GHz hand-off down at ss.
xsync upd tout open holdb clkt clkf fend clkg clkr clkrb clkfb clkgb vdd vss line_sync
xlband1 band1 clkt bq1 bqb1 vdd vss code_latch
xlband0 band0 clkt bq0 bqb0 vdd vss code_latch
xlfine5 fb5 clkf clkfb fqb5 fq5 vdd vss sel_latch
xlfine2 fb2 clkf clkfb fqb2 fq2 vdd vss sel_latch
xlfine1 fb1 clkf clkfb fqb1 fq1 vdd vss sel_latch
xlfine0 fb0 clkf clkfb fqb0 fq0 vdd vss sel_latch
xlth0 tcb0 clkf clkfb thb0 th0 vdd vss sel_latch
xlth1 tcb1 clkf clkfb thb1 th1 vdd vss sel_latch
xlth2 tcb2 clkf clkfb thb2 th2 vdd vss sel_latch
xlth4 tcb4 clkf clkfb thb4 th4 vdd vss sel_latch
xlth5 tcb5 clkf clkfb thb5 th5 vdd vss sel_latch
xlth6 tcb6 clkf clkfb thb6 th6 vdd vss sel_latch
xlate5 fqb5 clkg clkgb lqb5 lq5 vdd vss sel_latch
xlate2 fqb2 clkg clkgb lqb2 lq2 vdd vss sel_latch
xluh0 thb0 clkg clkgb uhb0 uh0 vdd vss sel_latch
xluh1 thb1 clkg clkgb uhb1 uh1 vdd vss sel_latch
xluh2 thb2 clkg clkgb uhb2 uh2 vdd vss sel_latch
xluh4 thb4 clkg clkgb uhb4 uh4 vdd vss sel_latch
xluh5 thb5 clkg clkgb uhb5 uh5 vdd vss sel_latch
xluh6 thb6 clkg clkgb uhb6 uh6 vdd vss sel_latch

* WIRE LOADS
* A net between cells carries 0.15 fF, plus 0.1 fF for every device terminal it reaches.
cw_rxo rxo vss {0.55f*wire_scale*wire_spread}
cw_tb0 tb0 vss {0.35f*wire_scale*wire_spread}
cw_tb1 tb1 vss {0.35f*wire_scale*wire_spread}
cw_tb2 tb2 vss {0.35f*wire_scale*wire_spread}
cw_tb3 tb3 vss {0.35f*wire_scale*wire_spread}
cw_tb4 tb4 vss {0.35f*wire_scale*wire_spread}
cw_tb5 tb5 vss {0.35f*wire_scale*wire_spread}
cw_tb6 tb6 vss {0.35f*wire_scale*wire_spread}
cw_tb7 tb7 vss {0.35f*wire_scale*wire_spread}
cw_tb8 tb8 vss {0.35f*wire_scale*wire_spread}
cw_tb9 tb9 vss {0.35f*wire_scale*wire_spread}
cw_tb10 tb10 vss {0.35f*wire_scale*wire_spread}
cw_tb11 tb11 vss {0.35f*wire_scale*wire_spread}
cw_tb12 tb12 vss {0.35f*wire_scale*wire_spread}
cw_tb13 tb13 vss {0.35f*wire_scale*wire_spread}
cw_tb14 tb14 vss {0.35f*wire_scale*wire_spread}
cw_tb15 tb15 vss {0.35f*wire_scale*wire_spread}
cw_bb0 bb0 vss {0.35f*wire_scale*wire_spread}
cw_bb1 bb1 vss {0.35f*wire_scale*wire_spread}
cw_bb2 bb2 vss {0.35f*wire_scale*wire_spread}
cw_bb3 bb3 vss {0.35f*wire_scale*wire_spread}
cw_e0 e0 vss {0.35f*wire_scale*wire_spread}
cw_e0b e0b vss {0.35f*wire_scale*wire_spread}
cw_e1 e1 vss {0.35f*wire_scale*wire_spread}
cw_e1b e1b vss {0.35f*wire_scale*wire_spread}
cw_e2 e2 vss {0.35f*wire_scale*wire_spread}
cw_e2b e2b vss {0.35f*wire_scale*wire_spread}
cw_e3 e3 vss {0.35f*wire_scale*wire_spread}
cw_e3b e3b vss {0.35f*wire_scale*wire_spread}
cw_c0 c0 vss {0.75f*wire_scale*wire_spread}
cw_c0b c0b vss {0.35f*wire_scale*wire_spread}
cw_c1 c1 vss {0.95f*wire_scale*wire_spread}
cw_c2 c2 vss {0.95f*wire_scale*wire_spread}
cw_c3 c3 vss {0.95f*wire_scale*wire_spread}
cw_clkr clkr vss {0.55f*wire_scale*wire_spread}
cw_clkrb clkrb vss {0.55f*wire_scale*wire_spread}
cw_rst rst vss {1.35f*wire_scale*wire_spread}
cw_rstb rstb vss {0.75f*wire_scale*wire_spread}
cw_en0 en0 vss {0.25f*wire_scale*wire_spread}
cw_en0b en0b vss {0.45f*wire_scale*wire_spread}
cw_ck0 ck0 vss {0.55f*wire_scale*wire_spread}
cw_ck0b ck0b vss {0.55f*wire_scale*wire_spread}
cw_k00 k00 vss {0.25f*wire_scale*wire_spread}
cw_k00b k00b vss {0.25f*wire_scale*wire_spread}
cw_k01 k01 vss {0.25f*wire_scale*wire_spread}
cw_k01b k01b vss {0.25f*wire_scale*wire_spread}
cw_k02 k02 vss {0.25f*wire_scale*wire_spread}
cw_k02b k02b vss {0.25f*wire_scale*wire_spread}
cw_k03 k03 vss {0.25f*wire_scale*wire_spread}
cw_k03b k03b vss {0.25f*wire_scale*wire_spread}
cw_en1 en1 vss {0.25f*wire_scale*wire_spread}
cw_en1b en1b vss {0.45f*wire_scale*wire_spread}
cw_ck1 ck1 vss {0.55f*wire_scale*wire_spread}
cw_ck1b ck1b vss {0.55f*wire_scale*wire_spread}
cw_k10 k10 vss {0.25f*wire_scale*wire_spread}
cw_k10b k10b vss {0.25f*wire_scale*wire_spread}
cw_k11 k11 vss {0.25f*wire_scale*wire_spread}
cw_k11b k11b vss {0.25f*wire_scale*wire_spread}
cw_k12 k12 vss {0.25f*wire_scale*wire_spread}
cw_k12b k12b vss {0.25f*wire_scale*wire_spread}
cw_k13 k13 vss {0.25f*wire_scale*wire_spread}
cw_k13b k13b vss {0.25f*wire_scale*wire_spread}
cw_en2 en2 vss {0.25f*wire_scale*wire_spread}
cw_en2b en2b vss {0.45f*wire_scale*wire_spread}
cw_ck2 ck2 vss {0.55f*wire_scale*wire_spread}
cw_ck2b ck2b vss {0.55f*wire_scale*wire_spread}
cw_k20 k20 vss {0.25f*wire_scale*wire_spread}
cw_k20b k20b vss {0.25f*wire_scale*wire_spread}
cw_k21 k21 vss {0.25f*wire_scale*wire_spread}
cw_k21b k21b vss {0.25f*wire_scale*wire_spread}
cw_k22 k22 vss {0.25f*wire_scale*wire_spread}
cw_k22b k22b vss {0.25f*wire_scale*wire_spread}
cw_k23 k23 vss {0.25f*wire_scale*wire_spread}
cw_k23b k23b vss {0.25f*wire_scale*wire_spread}
cw_en3 en3 vss {0.25f*wire_scale*wire_spread}
cw_en3b en3b vss {0.45f*wire_scale*wire_spread}
cw_ck3 ck3 vss {0.55f*wire_scale*wire_spread}
cw_ck3b ck3b vss {0.55f*wire_scale*wire_spread}
cw_k30 k30 vss {0.25f*wire_scale*wire_spread}
cw_k30b k30b vss {0.25f*wire_scale*wire_spread}
cw_k31 k31 vss {0.25f*wire_scale*wire_spread}
cw_k31b k31b vss {0.25f*wire_scale*wire_spread}
cw_k32 k32 vss {0.25f*wire_scale*wire_spread}
cw_k32b k32b vss {0.25f*wire_scale*wire_spread}
cw_k33 k33 vss {0.25f*wire_scale*wire_spread}
cw_k33b k33b vss {0.25f*wire_scale*wire_spread}
cw_bq0 bq0 vss {0.75f*wire_scale*wire_spread}
cw_bqb0 bqb0 vss {0.75f*wire_scale*wire_spread}
cw_bq1 bq1 vss {0.75f*wire_scale*wire_spread}
cw_bqb1 bqb1 vss {0.75f*wire_scale*wire_spread}
cw_fb5 fb5 vss {0.35f*wire_scale*wire_spread}
cw_fb2 fb2 vss {0.35f*wire_scale*wire_spread}
cw_fb1 fb1 vss {0.35f*wire_scale*wire_spread}
cw_fb0 fb0 vss {0.35f*wire_scale*wire_spread}
cw_thb0 thb0 vss {0.35f*wire_scale*wire_spread}
cw_thb1 thb1 vss {0.35f*wire_scale*wire_spread}
cw_thb2 thb2 vss {0.35f*wire_scale*wire_spread}
cw_thb4 thb4 vss {0.35f*wire_scale*wire_spread}
cw_thb5 thb5 vss {0.35f*wire_scale*wire_spread}
cw_thb6 thb6 vss {0.35f*wire_scale*wire_spread}
cw_fqb5 fqb5 vss {0.35f*wire_scale*wire_spread}
cw_fqb2 fqb2 vss {0.35f*wire_scale*wire_spread}
cw_tcb0 tcb0 vss {0.35f*wire_scale*wire_spread}
cw_tcb1 tcb1 vss {0.35f*wire_scale*wire_spread}
cw_tcb2 tcb2 vss {0.35f*wire_scale*wire_spread}
cw_tcb4 tcb4 vss {0.35f*wire_scale*wire_spread}
cw_tcb5 tcb5 vss {0.35f*wire_scale*wire_spread}
cw_tcb6 tcb6 vss {0.35f*wire_scale*wire_spread}
cw_th0 th0 vss {0.55f*wire_scale*wire_spread}
cw_th1 th1 vss {0.55f*wire_scale*wire_spread}
cw_th2 th2 vss {0.55f*wire_scale*wire_spread}
cw_th4 th4 vss {0.55f*wire_scale*wire_spread}
cw_th5 th5 vss {0.55f*wire_scale*wire_spread}
cw_th6 th6 vss {0.55f*wire_scale*wire_spread}
cw_uh0 uh0 vss {0.55f*wire_scale*wire_spread}
cw_uh1 uh1 vss {0.55f*wire_scale*wire_spread}
cw_uh2 uh2 vss {0.55f*wire_scale*wire_spread}
cw_uh4 uh4 vss {0.55f*wire_scale*wire_spread}
cw_uh5 uh5 vss {0.55f*wire_scale*wire_spread}
cw_uh6 uh6 vss {0.55f*wire_scale*wire_spread}
cw_fq0 fq0 vss {0.25f*wire_scale*wire_spread}
cw_fq1 fq1 vss {0.35f*wire_scale*wire_spread}
cw_fq5 fq5 vss {0.75f*wire_scale*wire_spread}
cw_lq2 lq2 vss {0.55f*wire_scale*wire_spread}
cw_lq5 lq5 vss {0.55f*wire_scale*wire_spread}
cw_tout tout vss {0.55f*wire_scale*wire_spread}
cw_fout fout vss {0.35f*wire_scale*wire_spread}
cw_fend fend vss {0.35f*wire_scale*wire_spread}
cw_clkt clkt vss {1.55f*wire_scale*wire_spread}
cw_clkf clkf vss {1.15f*wire_scale*wire_spread}
cw_clkfb clkfb vss {1.15f*wire_scale*wire_spread}
cw_clkg clkg vss {0.95f*wire_scale*wire_spread}
cw_clkgb clkgb vss {0.95f*wire_scale*wire_spread}
* Dummy outputs carry a tap net's load, so every tap_buf switches the same charge.
cw_pd1 pd1 vss {0.35f*wire_scale*wire_spread}
cw_pd2 pd2 vss {0.35f*wire_scale*wire_spread}
cw_pd3 pd3 vss {0.35f*wire_scale*wire_spread}
cw_pd4 pd4 vss {0.35f*wire_scale*wire_spread}
cw_pd5 pd5 vss {0.35f*wire_scale*wire_spread}
cw_pd6 pd6 vss {0.35f*wire_scale*wire_spread}
cw_pd7 pd7 vss {0.35f*wire_scale*wire_spread}
cw_pd8 pd8 vss {0.35f*wire_scale*wire_spread}
cw_pd9 pd9 vss {0.35f*wire_scale*wire_spread}
cw_pd11 pd11 vss {0.35f*wire_scale*wire_spread}
cw_pd12 pd12 vss {0.35f*wire_scale*wire_spread}
cw_pd13 pd13 vss {0.35f*wire_scale*wire_spread}
cw_pd14 pd14 vss {0.35f*wire_scale*wire_spread}
cw_pd15 pd15 vss {0.35f*wire_scale*wire_spread}
cw_pd16 pd16 vss {0.35f*wire_scale*wire_spread}
cw_pd17 pd17 vss {0.35f*wire_scale*wire_spread}
cw_pd18 pd18 vss {0.35f*wire_scale*wire_spread}
cw_pd19 pd19 vss {0.35f*wire_scale*wire_spread}
cw_pd21 pd21 vss {0.35f*wire_scale*wire_spread}
cw_pd22 pd22 vss {0.35f*wire_scale*wire_spread}
cw_pd23 pd23 vss {0.35f*wire_scale*wire_spread}
cw_pd24 pd24 vss {0.35f*wire_scale*wire_spread}
cw_pd25 pd25 vss {0.35f*wire_scale*wire_spread}
cw_pd26 pd26 vss {0.35f*wire_scale*wire_spread}
cw_pd27 pd27 vss {0.35f*wire_scale*wire_spread}
cw_pd28 pd28 vss {0.35f*wire_scale*wire_spread}
cw_pd29 pd29 vss {0.35f*wire_scale*wire_spread}
cw_pd30 pd30 vss {0.35f*wire_scale*wire_spread}
cw_tend tend vss {0.35f*wire_scale*wire_spread}

.ends dll_line
