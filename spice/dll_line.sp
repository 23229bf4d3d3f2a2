.subckt dll_line rxo clk_out band1 band0 tap3 tap2 tap1 tap0 fine5 fine4 fine3 fine2 fine1 fine0 upd vdd vss

* COARSE SEGMENTS
xc1 rxo p1 vdd vss coarse_cell
xc2 p1 p2 vdd vss coarse_cell
xc3 p2 p3 vdd vss coarse_cell
xc4 p3 p4 vdd vss coarse_cell
xc5 p4 p5 vdd vss coarse_cell
xc6 p5 p6 vdd vss coarse_cell
xc7 p6 p7 vdd vss coarse_cell
xc8 p7 p8 vdd vss coarse_cell
xc9 p8 p9 vdd vss coarse_cell
xc10 p9 p10 vdd vss coarse_cell
xc11 p10 p11 vdd vss coarse_cell
xc12 p11 p12 vdd vss coarse_cell
xc13 p12 p13 vdd vss coarse_cell
xc14 p13 p14 vdd vss coarse_cell
xc15 p14 p15 vdd vss coarse_cell
xc16 p15 p16 vdd vss coarse_cell
xc17 p16 p17 vdd vss coarse_cell
xc18 p17 p18 vdd vss coarse_cell
xc19 p18 p19 vdd vss coarse_cell
xc20 p19 p20 vdd vss coarse_cell
xc21 p20 p21 vdd vss coarse_cell
xc22 p21 p22 vdd vss coarse_cell
xc23 p22 p23 vdd vss coarse_cell
xc24 p23 p24 vdd vss coarse_cell
xc25 p24 p25 vdd vss coarse_cell
xc26 p25 p26 vdd vss coarse_cell
xc27 p26 p27 vdd vss coarse_cell
xc28 p27 p28 vdd vss coarse_cell
xc29 p28 p29 vdd vss coarse_cell
xc30 p29 p30 vdd vss coarse_cell

* BAND SELECT
* A band change holds the section high until the new band has been latched.
xband rxo p10 p20 p30 bq0 bq1 t0 bqb0 bqb1 band0 band1 open holdb vdd vss band_mux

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
* last cell loads tap 15 like every other tap
xs16 t15 tend vdd vss coarse_cell
xtap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tq0 tq1 tq2 tq3 tout
+ tqb0 tqb1 tqb2 tqb3 vdd vss tap_mux

* FINE STAGE AND OUTPUT
xfine tout fout th0 th1 th2 th3 th4 th5 th6 fq0 fq1 fq2 vdd vss fine_stage
xdec fqb5 fqb4 fqb3 th0 th1 th2 th3 th4 th5 th6 vdd vss fine_decode
xbuf fout clk_out vdd vss out_buf

* CODE UPDATE
xsync upd tout open holdb clkt clkf vdd vss line_sync
xlband1 band1 clkt bq1 bqb1 vdd vss code_latch
xlband0 band0 clkt bq0 bqb0 vdd vss code_latch
xltap3 tap3 clkt tq3 tqb3 vdd vss code_latch
xltap2 tap2 clkt tq2 tqb2 vdd vss code_latch
xltap1 tap1 clkt tq1 tqb1 vdd vss code_latch
xltap0 tap0 clkt tq0 tqb0 vdd vss code_latch
xlfine5 fine5 clkf fq5 fqb5 vdd vss code_latch
xlfine4 fine4 clkf fq4 fqb4 vdd vss code_latch
xlfine3 fine3 clkf fq3 fqb3 vdd vss code_latch
xlfine2 fine2 clkf fq2 fqb2 vdd vss code_latch
xlfine1 fine1 clkf fq1 fqb1 vdd vss code_latch
xlfine0 fine0 clkf fq0 fqb0 vdd vss code_latch

.ends dll_line
