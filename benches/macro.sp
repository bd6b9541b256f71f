telltale-gain macro function run
* ----------------------------------------------------------------------------
* macro.sp : whole macro writing and reading its pattern
* ----------------------------------------------------------------------------

.include ../cells/tg_macro.sp

* supplies
vdd   vdd   0 {vdd}
vwwl  vwwl  0 {vwwl}
vvss  vss   0 0

* 200 MHz clock, 50 ohm source, 50 ps edges
vclk  clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk  clk_src clk 50

* column modes: precharge-every-read, predict-constant, predict-previous in turn; the last column pins 11
vmode0   m0_src   0 {0}
rmode0   m0_src   mode0 1k
vmode1   m1_src   0 {0}
rmode1   m1_src   mode1 1k
vpc0     pc0_src  0 {0}
rpc0     pc0_src  pconst0 1k
vmode2   m2_src   0 {vdd}
rmode2   m2_src   mode2 1k
vmode3   m3_src   0 {0}
rmode3   m3_src   mode3 1k
vpc1     pc1_src  0 {0}
rpc1     pc1_src  pconst1 1k
vmode4   m4_src   0 {0}
rmode4   m4_src   mode4 1k
vmode5   m5_src   0 {vdd}
rmode5   m5_src   mode5 1k
vpc2     pc2_src  0 {0}
rpc2     pc2_src  pconst2 1k
vmode6   m6_src   0 {0}
rmode6   m6_src   mode6 1k
vmode7   m7_src   0 {0}
rmode7   m7_src   mode7 1k
vpc3     pc3_src  0 {vdd}
rpc3     pc3_src  pconst3 1k
vmode8   m8_src   0 {vdd}
rmode8   m8_src   mode8 1k
vmode9   m9_src   0 {0}
rmode9   m9_src   mode9 1k
vpc4     pc4_src  0 {vdd}
rpc4     pc4_src  pconst4 1k
vmode10  m10_src   0 {0}
rmode10  m10_src   mode10 1k
vmode11  m11_src   0 {vdd}
rmode11  m11_src   mode11 1k
vpc5     pc5_src  0 {vdd}
rpc5     pc5_src  pconst5 1k
vmode12  m12_src   0 {0}
rmode12  m12_src   mode12 1k
vmode13  m13_src   0 {0}
rmode13  m13_src   mode13 1k
vpc6     pc6_src  0 {0}
rpc6     pc6_src  pconst6 1k
vmode14  m14_src   0 {vdd}
rmode14  m14_src   mode14 1k
vmode15  m15_src   0 {0}
rmode15  m15_src   mode15 1k
vpc7     pc7_src  0 {0}
rpc7     pc7_src  pconst7 1k
vmode16  m16_src   0 {0}
rmode16  m16_src   mode16 1k
vmode17  m17_src   0 {vdd}
rmode17  m17_src   mode17 1k
vpc8     pc8_src  0 {0}
rpc8     pc8_src  pconst8 1k
vmode18  m18_src   0 {0}
rmode18  m18_src   mode18 1k
vmode19  m19_src   0 {0}
rmode19  m19_src   mode19 1k
vpc9     pc9_src  0 {vdd}
rpc9     pc9_src  pconst9 1k
vmode20  m20_src   0 {vdd}
rmode20  m20_src   mode20 1k
vmode21  m21_src   0 {0}
rmode21  m21_src   mode21 1k
vpc10    pc10_src  0 {vdd}
rpc10    pc10_src  pconst10 1k
vmode22  m22_src   0 {0}
rmode22  m22_src   mode22 1k
vmode23  m23_src   0 {vdd}
rmode23  m23_src   mode23 1k
vpc11    pc11_src  0 {vdd}
rpc11    pc11_src  pconst11 1k
vmode24  m24_src   0 {0}
rmode24  m24_src   mode24 1k
vmode25  m25_src   0 {0}
rmode25  m25_src   mode25 1k
vpc12    pc12_src  0 {0}
rpc12    pc12_src  pconst12 1k
vmode26  m26_src   0 {vdd}
rmode26  m26_src   mode26 1k
vmode27  m27_src   0 {0}
rmode27  m27_src   mode27 1k
vpc13    pc13_src  0 {0}
rpc13    pc13_src  pconst13 1k
vmode28  m28_src   0 {0}
rmode28  m28_src   mode28 1k
vmode29  m29_src   0 {vdd}
rmode29  m29_src   mode29 1k
vpc14    pc14_src  0 {0}
rpc14    pc14_src  pconst14 1k
vmode30  m30_src   0 {vdd}
rmode30  m30_src   mode30 1k
vmode31  m31_src   0 {vdd}
rmode31  m31_src   mode31 1k
vpc15    pc15_src  0 {vdd}
rpc15    pc15_src  pconst15 1k

* request driver and read checker, 100 ps edges through 500 ohm
* The same d_cosim instance runs the controller's state logic on the digital
* nets of tg_macro.sp, because ngspice runs one Icarus simulation per process.
* Its outputs follow an input or a clock edge by 0.3 ns.
.model sense_bridge adc_bridge(in_low=0.4 in_high=0.7 rise_delay=1p fall_delay=1p)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model driver d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/tb/tg_macro_cosim.vvp"]
asense [cal_done dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 busy clk] [cal_done_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d busy_d clk_d] sense_bridge
adriver [trip_ds addr3_ds addr2_ds addr1_ds addr0_ds wen_ds ren_ds start_ds clk_core_ds
+ cal_done_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d busy_d clk_d]
+ [mon_arm_dq mon_clear_dq wb_load_dq data_load_dq row_load_dq wr_sel_d_dq wr_en_d_dq wr_row_d3_dq wr_row_d2_dq wr_row_d1_dq wr_row_d0_dq
+ rd_en_d_dq rd_row_d3_dq rd_row_d2_dq rd_row_d1_dq rd_row_d0_dq cal_done_dq busy_dq
+ interval15_dq interval14_dq interval13_dq interval12_dq interval11_dq interval10_dq interval9_dq interval8_dq
+ interval7_dq interval6_dq interval5_dq interval4_dq interval3_dq interval2_dq interval1_dq interval0_dq
+ wdata15_q wdata14_q wdata13_q wdata12_q wdata11_q wdata10_q wdata9_q wdata8_q wdata7_q wdata6_q wdata5_q wdata4_q wdata3_q wdata2_q wdata1_q wdata0_q addr3_q addr2_q addr1_q addr0_q wen_q ren_q start_q] driver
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


* run: 2 START cycles, 64 requests, refresh stalls and the last DOUT
* Tolerances are looser than in the block benches because the run is CPU bound.
* A controller run at reltol=1e-4 gave the same logic levels at every quarter
* nanosecond in 2.3 times the iterations. Over the first 150 ns at ff and ss,
* reltol=2e-3 took 15% fewer iterations than 1e-3 and moved no DOUT edge by
* more than 9 ps, but the whole run at fs then found no operating point, and
* 5e-3 stopped on a time step too small at ss, so 1e-3 stays. KLU is used because Sparse 1.3 took
* over ten times as long per iteration on the whole macro. The storage nodes
* float at DC once their leakage falls to femtoamperes at ss and 0 C, so rshunt
* gives every node 1 pA/V; over the run that moves a storage node by 0.1 mV.
* chgtol=3e-14 took 10 to 15% less CPU over the first 160 ns at ss, ff and fs
* and moved no DOUT edge by more than 36 ps, but the whole run at sf then
* stopped on a time step too small, so the default stays.
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 klu rshunt=1e12
* The operating point diverged to NaN on the clock buffer's nodes at tt and
* fs without a hint, so they start from the low level that CLK holds at 0.
* It failed at ss and sf once the write window had its own delay chain, so
* the chain and the write enable start from the levels of a low CLK too.
.nodeset v(clk)=0 v(clk_mid)=0 v(clk_core)=0
.nodeset v(xtiming.pendx)={vdd} v(xtiming.settled)=0 v(xtiming.wwb)={vdd} v(xtiming.wx)=0 v(xtiming.wc1)={vdd} v(xtiming.wc2)=0
.nodeset v(xtiming.wc3)={vdd} v(xtiming.wc4)=0 v(xtiming.wc5)={vdd} v(xtiming.wc6)=0 v(xtiming.wc7)={vdd} v(xtiming.wc8)=0
.nodeset v(xtiming.wc9)={vdd} v(xtiming.wc10)=0 v(xtiming.wc11)={vdd} v(xtiming.wc12)=0 v(xtiming.wxd)={vdd} v(xtiming.wgb)={vdd}
.nodeset v(wwl_en)=0
.save v(clk) i(vdd) i(vwwl)
.tran 0.5n 385n
.meas tran idd  avg i(vdd)  from=12.5n to=382.5n
.meas tran iwwl avg i(vwwl) from=12.5n to=382.5n
.meas tran pattern_mw param='-(idd*vdd + iwwl*vwwl)*1e3'
.end
