telltale-gain macro power run
* ----------------------------------------------------------------------------
* power.sp : whole macro, random words then back-to-back reads
* ----------------------------------------------------------------------------

.include ../cells/tg_macro_power.sp

* supplies
vdd   vdd   0 {vdd}
vwwl  vwwl  0 {vwwl}
vvss  vss   0 0

* 200 MHz clock, 50 ohm source, 50 ps edges
vclk  clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk  clk_src clk 50

* every column precharge-every-read
vmode0   m0_src   0 0
rmode0   m0_src   mode0 1k
vmode1   m1_src   0 0
rmode1   m1_src   mode1 1k
vmode2   m2_src   0 0
rmode2   m2_src   mode2 1k
vmode3   m3_src   0 0
rmode3   m3_src   mode3 1k
vmode4   m4_src   0 0
rmode4   m4_src   mode4 1k
vmode5   m5_src   0 0
rmode5   m5_src   mode5 1k
vmode6   m6_src   0 0
rmode6   m6_src   mode6 1k
vmode7   m7_src   0 0
rmode7   m7_src   mode7 1k
vmode8   m8_src   0 0
rmode8   m8_src   mode8 1k
vmode9   m9_src   0 0
rmode9   m9_src   mode9 1k
vmode10  m10_src   0 0
rmode10  m10_src   mode10 1k
vmode11  m11_src   0 0
rmode11  m11_src   mode11 1k
vmode12  m12_src   0 0
rmode12  m12_src   mode12 1k
vmode13  m13_src   0 0
rmode13  m13_src   mode13 1k
vmode14  m14_src   0 0
rmode14  m14_src   mode14 1k
vmode15  m15_src   0 0
rmode15  m15_src   mode15 1k
vmode16  m16_src   0 0
rmode16  m16_src   mode16 1k
vmode17  m17_src   0 0
rmode17  m17_src   mode17 1k
vmode18  m18_src   0 0
rmode18  m18_src   mode18 1k
vmode19  m19_src   0 0
rmode19  m19_src   mode19 1k
vmode20  m20_src   0 0
rmode20  m20_src   mode20 1k
vmode21  m21_src   0 0
rmode21  m21_src   mode21 1k
vmode22  m22_src   0 0
rmode22  m22_src   mode22 1k
vmode23  m23_src   0 0
rmode23  m23_src   mode23 1k
vmode24  m24_src   0 0
rmode24  m24_src   mode24 1k
vmode25  m25_src   0 0
rmode25  m25_src   mode25 1k
vmode26  m26_src   0 0
rmode26  m26_src   mode26 1k
vmode27  m27_src   0 0
rmode27  m27_src   mode27 1k
vmode28  m28_src   0 0
rmode28  m28_src   mode28 1k
vmode29  m29_src   0 0
rmode29  m29_src   mode29 1k
vmode30  m30_src   0 0
rmode30  m30_src   mode30 1k
vmode31  m31_src   0 0
rmode31  m31_src   mode31 1k
vpc0     pc0_src  0 0
rpc0     pc0_src  pconst0 1k
vpc1     pc1_src  0 0
rpc1     pc1_src  pconst1 1k
vpc2     pc2_src  0 0
rpc2     pc2_src  pconst2 1k
vpc3     pc3_src  0 0
rpc3     pc3_src  pconst3 1k
vpc4     pc4_src  0 0
rpc4     pc4_src  pconst4 1k
vpc5     pc5_src  0 0
rpc5     pc5_src  pconst5 1k
vpc6     pc6_src  0 0
rpc6     pc6_src  pconst6 1k
vpc7     pc7_src  0 0
rpc7     pc7_src  pconst7 1k
vpc8     pc8_src  0 0
rpc8     pc8_src  pconst8 1k
vpc9     pc9_src  0 0
rpc9     pc9_src  pconst9 1k
vpc10    pc10_src  0 0
rpc10    pc10_src  pconst10 1k
vpc11    pc11_src  0 0
rpc11    pc11_src  pconst11 1k
vpc12    pc12_src  0 0
rpc12    pc12_src  pconst12 1k
vpc13    pc13_src  0 0
rpc13    pc13_src  pconst13 1k
vpc14    pc14_src  0 0
rpc14    pc14_src  pconst14 1k
vpc15    pc15_src  0 0
rpc15    pc15_src  pconst15 1k

* write and read driver, 100 ps edges through 500 ohm
.model sense_bridge adc_bridge(in_low=0.4 in_high=0.7 rise_delay=1p fall_delay=1p)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/tg_power_driver.vvp"]
asense [cal_done dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy clk] [cal_done_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d busy_d clk_d] sense_bridge
adriver [cal_done_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d busy_d clk_d] [wdata15_q wdata14_q wdata13_q wdata12_q wdata11_q wdata10_q wdata9_q wdata8_q wdata7_q wdata6_q wdata5_q wdata4_q wdata3_q wdata2_q wdata1_q wdata0_q addr3_q addr2_q addr1_q addr0_q wen_q ren_q start_q] driver
adrive [wdata15_q wdata14_q wdata13_q wdata12_q wdata11_q wdata10_q wdata9_q wdata8_q wdata7_q wdata6_q wdata5_q wdata4_q wdata3_q wdata2_q wdata1_q wdata0_q addr3_q addr2_q addr1_q addr0_q wen_q ren_q start_q] [wdata15_src wdata14_src wdata13_src wdata12_src wdata11_src wdata10_src wdata9_src wdata8_src wdata7_src wdata6_src wdata5_src wdata4_src wdata3_src wdata2_src wdata1_src wdata0_src addr3_src addr2_src addr1_src addr0_src wen_src ren_src start_src] drive_bridge
rwdata15  wdata15_src wdata15 500
rwdata14  wdata14_src wdata14 500
rwdata13  wdata13_src wdata13 500
rwdata12  wdata12_src wdata12 500
rwdata11  wdata11_src wdata11 500
rwdata10  wdata10_src wdata10 500
rwdata9   wdata9_src wdata9 500
rwdata8   wdata8_src wdata8 500
rwdata7   wdata7_src wdata7 500
rwdata6   wdata6_src wdata6 500
rwdata5   wdata5_src wdata5 500
rwdata4   wdata4_src wdata4 500
rwdata3   wdata3_src wdata3 500
rwdata2   wdata2_src wdata2 500
rwdata1   wdata1_src wdata1 500
rwdata0   wdata0_src wdata0 500
raddr3    addr3_src addr3 500
raddr2    addr2_src addr2 500
raddr1    addr1_src addr1 500
raddr0    addr0_src addr0 500
rwen      wen_src wen 500
rren      ren_src ren 500
rstart    start_src start 500

* output loads
xld0   dout0 0 cparasitic c=10f
xld1   dout1 0 cparasitic c=10f
xld2   dout2 0 cparasitic c=10f
xld3   dout3 0 cparasitic c=10f
xld4   dout4 0 cparasitic c=10f
xld5   dout5 0 cparasitic c=10f
xld6   dout6 0 cparasitic c=10f
xld7   dout7 0 cparasitic c=10f
xld8   dout8 0 cparasitic c=10f
xld9   dout9 0 cparasitic c=10f
xld10  dout10 0 cparasitic c=10f
xld11  dout11 0 cparasitic c=10f
xld12  dout12 0 cparasitic c=10f
xld13  dout13 0 cparasitic c=10f
xld14  dout14 0 cparasitic c=10f
xld15  dout15 0 cparasitic c=10f
xldb  busy 0 cparasitic c=10f
xldc  cal_done 0 cparasitic c=10f


* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 2 START cycles, sixteen random words written into rows 0 to 15 (held through
* BUSY), then random reads. Power is averaged over the 20 cycles from edge 23,
* after the last write, with refresh slots at the preset interval among them.
* count_swings.py checks that every column's line falls on every read there.
* Solver and tolerances as in the macro function run.
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 klu rshunt=1e12
.save v(clk) i(vdd) i(vwwl) v(rbl0) v(rblb0) v(rbl1) v(rblb1) v(rbl2)
+ v(rblb2) v(rbl3) v(rblb3) v(rbl4) v(rblb4) v(rbl5) v(rblb5)
+ v(rbl6) v(rblb6) v(rbl7) v(rblb7) v(rbl8) v(rblb8) v(rbl9)
+ v(rblb9) v(rbl10) v(rblb10) v(rbl11) v(rblb11) v(rbl12)
+ v(rblb12) v(rbl13) v(rblb13) v(rbl14) v(rblb14) v(rbl15)
+ v(rblb15)
.csparam supply_core = {vdd}
.csparam supply_wwl  = {vwwl}

* The analysis and its measures run from the control section alone, because
* .tran and .meas cards beside a control section make ngspice in batch mode
* run the whole transient twice.
.control
set wr_vecnames
set wr_singlescale
tran 0.5n 215n
meas tran idd  avg i(vdd)  from=112.5n to=212.5n
meas tran iwwl avg i(vwwl) from=112.5n to=212.5n
let total_mw = -(idd * supply_core + iwwl * supply_wwl) * 1e3
print total_mw
rusage time
wrdata power_lines.dat v(clk) v(rbl0) v(rblb0) v(rbl1) v(rblb1) v(rbl2) v(rblb2) v(rbl3) v(rblb3) v(rbl4) v(rblb4) v(rbl5) v(rblb5) v(rbl6) v(rblb6) v(rbl7) v(rblb7) v(rbl8) v(rblb8) v(rbl9) v(rblb9) v(rbl10) v(rblb10) v(rbl11) v(rblb11) v(rbl12) v(rblb12) v(rbl13) v(rblb13) v(rbl14) v(rblb14) v(rbl15) v(rblb15)
.endc

.end
