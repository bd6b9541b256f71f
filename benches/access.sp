telltale-gain read access of one column at the retention level
* ----------------------------------------------------------------------------
* access.sp : read access of one column through the decoder
* ----------------------------------------------------------------------------

.include cells/tg_cell.sp
.include cells/tg_lvlshift.sp
.include cells/tg_rowdec.sp
.include cells/tg_colper.sp
.include cells/tg_wdrv.sp
.include cells/tg_column.sp
.include cells/tg_timing.sp

.param vret = 0.70

* estimated wire of each read and write line; 0 where the column is extracted
.param line_wire = 13f

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vtim   vdd_tim  0  {vdd}
vcol   vdd_col  0  {vdd}
vwwl   vwwl     0  {vwwl}

* 200 MHz, rising edge k starts at 2.5 ns + 5 ns k
vclk   clk_src  0  pulse(0 {vdd} 2.5n 80p 80p 2.42n 5n)
rclk   clk_src  clk_pin  100
xckb   clk      clk_pin  vdd vss  sg13g2_buf_8
xw_ck  clk      vss      cparasitic c=130f                          $ controller clock pins and wire

xtim   clk rd_en wr_en pch pchb rwl_en wwl_en vdd_tim vss  tg_timing

* gated clocks as the controller makes them
xgd    clk_dout  clk  gate_dout  vdd vss  sg13g2_lgcp_1
xgw    clk_wb    clk  gate_wb    vdd vss  sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------
* Registered signals change 0.3 ns after an edge with 80 ps edges. Row 3
* holds a 1 and row 12 a 0, so every address bit toggles between a read of
* each. Mode and pconst change at the second of two idle cycles, after DOUT
* has captured the read before them and before a pch of their own.
*
*   cycles 1 to 5    precharge-every-read   0 0 1 1 0
*   cycles 8 to 12   predict-constant, 1    0 1 1 0 0
*   cycles 15 to 19  predict-constant, 0    1 0 0 1 1
*   cycles 22 to 26  predict-previous       0 0 1 1 0
*   cycles 29 to 34  predict-constant, 0    0 0 0 0 0 0

vrd    rd_src   0  pwl(0 0  7.8n 0  7.88n {vdd}  32.8n {vdd}  32.88n 0  42.8n 0  42.88n {vdd}  67.8n {vdd}
+                         67.88n 0  77.8n 0  77.88n {vdd}  102.8n {vdd}  102.88n 0  112.8n 0  112.88n {vdd}
+                         137.8n {vdd}  137.88n 0  147.8n 0  147.88n {vdd}  177.8n {vdd}  177.88n 0)
rrd    rd_src   rd_en      1k
vgd    gd_src   0  pwl(0 0  7.8n 0  7.88n {vdd}  32.8n {vdd}  32.88n 0  42.8n 0  42.88n {vdd}  67.8n {vdd}
+                         67.88n 0  77.8n 0  77.88n {vdd}  102.8n {vdd}  102.88n 0  112.8n 0  112.88n {vdd}
+                         137.8n {vdd}  137.88n 0  147.8n 0  147.88n {vdd}  177.8n {vdd}  177.88n 0)
rgd    gd_src   gate_dout  1k

* a0 and a1 high for row 3, a2 and a3 high for row 12
vrow3  r3_src   0  pwl(0 0  17.8n 0  17.88n {vdd}  27.8n {vdd}  27.88n 0  47.8n 0  47.88n {vdd}  57.8n {vdd}
+                         57.88n 0  77.8n 0  77.88n {vdd}  82.8n {vdd}  82.88n 0  92.8n 0  92.88n {vdd}
+                         112.8n {vdd}  112.88n 0  122.8n 0  122.88n {vdd}  132.8n {vdd}  132.88n 0)
vrow12 r12_src  0  pwl(0 {vdd}  17.8n {vdd}  17.88n 0  27.8n 0  27.88n {vdd}  47.8n {vdd}  47.88n 0  57.8n 0
+                         57.88n {vdd}  77.8n {vdd}  77.88n 0  82.8n 0  82.88n {vdd}  92.8n {vdd}  92.88n 0
+                         112.8n 0  112.88n {vdd}  122.8n {vdd}  122.88n 0  132.8n 0  132.88n {vdd})
ra0    r3_src   ra0  1k
ra1    r3_src   ra1  1k
ra2    r12_src  ra2  1k
ra3    r12_src  ra3  1k

vm0    m0_src   0  pwl(0 0  37.8n 0  37.88n {vdd}  107.8n {vdd}  107.88n 0  142.8n 0  142.88n {vdd})
rm0    m0_src   mode0   1k
vm1    m1_src   0  pwl(0 0  107.8n 0  107.88n {vdd}  142.8n {vdd}  142.88n 0)
rm1    m1_src   mode1   1k
vpc    pc_src   0  pwl(0 0  37.8n 0  37.88n {vdd}  72.8n {vdd}  72.88n 0)
rpc    pc_src   pconst  1k

* write port and write-back idle
rwr    wr_en    vss  1k
rws    wr_sel   vss  1k
rwd    wdata    vss  1k
rwb    wb_sel   vss  1k
rgw    gate_wb  vss  1k
rwa0   wa0      vss  1k
rwa1   wa1      vss  1k
rwa2   wa2      vss  1k
rwa3   wa3      vss  1k
vvss   vss      0    0

* ----------------------------------------------------------------------------
* Row decoder, column and loads
* ----------------------------------------------------------------------------

xdec   ra0 ra1 ra2 ra3 rwl_en wa0 wa1 wa2 wa3 wwl_en
+      rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+      wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+      vdd vwwl vss  tg_rowdec

xcol   rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+      wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+      pch pchb mode0 mode1 pconst clk_dout clk_wb wb_sel wdata wr_sel wr_en dout
+      rbl rblb wbl wblb vdd_col vss  tg_column

* estimated wire of the column's own lines, ~85 um at 0.15 fF/um
xw_rbl    rbl       vss  cparasitic c={line_wire}
xw_rblb   rblb      vss  cparasitic c={line_wire}
xw_wbl    wbl       vss  cparasitic c={line_wire}
xw_wblb   wblb      vss  cparasitic c={line_wire}

* other fifteen columns and wire, from their gate widths
xl_pch    pch       vss  cparasitic c=167f                           $ 15 x 9.0 fF of gate, 32 fF of wire
xl_pchb   pchb      vss  cparasitic c=128f                           $ 15 x 6.4 fF of gate, 32 fF of wire
xl_cd     clk_dout  vss  cparasitic c=47f                            $ 15 x 1.0 fF of gate, 32 fF of wire
xl_cw     clk_wb    vss  cparasitic c=42f                            $ 15 x 0.7 fF of gate, 32 fF of wire
xl_ren    rwl_en    vss  cparasitic c=6f                             $ wire to the decoder
xl_wen    wwl_en    vss  cparasitic c=6f                             $ wire to the decoder

* DOUT pin and the next stage
xl_dout   dout      vss  cparasitic c=20f
xnext     dout_next dout  vdd vss  sg13g2_inv_1

* each wordline also carries 30 read (0.9 fF) or write (0.7 fF) gates and
* ~210 um of wire (32 fF)
xl_r0   rwl0   vss cparasitic c=59f
xl_r1   rwl1   vss cparasitic c=59f
xl_r2   rwl2   vss cparasitic c=59f
xl_r3   rwl3   vss cparasitic c=59f
xl_r4   rwl4   vss cparasitic c=59f
xl_r5   rwl5   vss cparasitic c=59f
xl_r6   rwl6   vss cparasitic c=59f
xl_r7   rwl7   vss cparasitic c=59f
xl_r8   rwl8   vss cparasitic c=59f
xl_r9   rwl9   vss cparasitic c=59f
xl_r10  rwl10  vss cparasitic c=59f
xl_r11  rwl11  vss cparasitic c=59f
xl_r12  rwl12  vss cparasitic c=59f
xl_r13  rwl13  vss cparasitic c=59f
xl_r14  rwl14  vss cparasitic c=59f
xl_r15  rwl15  vss cparasitic c=59f
xl_w0   wwl0   vss cparasitic c=53f
xl_w1   wwl1   vss cparasitic c=53f
xl_w2   wwl2   vss cparasitic c=53f
xl_w3   wwl3   vss cparasitic c=53f
xl_w4   wwl4   vss cparasitic c=53f
xl_w5   wwl5   vss cparasitic c=53f
xl_w6   wwl6   vss cparasitic c=53f
xl_w7   wwl7   vss cparasitic c=53f
xl_w8   wwl8   vss cparasitic c=53f
xl_w9   wwl9   vss cparasitic c=53f
xl_w10  wwl10  vss cparasitic c=53f
xl_w11  wwl11  vss cparasitic c=53f
xl_w12  wwl12  vss cparasitic c=53f
xl_w13  wwl13  vss cparasitic c=53f
xl_w14  wwl14  vss cparasitic c=53f
xl_w15  wwl15  vss cparasitic c=53f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Row 3 holds a 1 and row 12 a 0, each with its stored-high node at vret.
* The other rows hold a full 1, so that fifteen cells lean on rbl in the hit
* run. The latch and flip-flops start at 0 so that no loop begins metastable.

.ic v(xcol.xc3.sn)={vret}   v(xcol.xc3.snb)=0
.ic v(xcol.xc12.sn)=0       v(xcol.xc12.snb)={vret}
.ic v(xcol.xc0.sn)={vdd}    v(xcol.xc0.snb)=0
.ic v(xcol.xc1.sn)={vdd}    v(xcol.xc1.snb)=0
.ic v(xcol.xc2.sn)={vdd}    v(xcol.xc2.snb)=0
.ic v(xcol.xc4.sn)={vdd}    v(xcol.xc4.snb)=0
.ic v(xcol.xc5.sn)={vdd}    v(xcol.xc5.snb)=0
.ic v(xcol.xc6.sn)={vdd}    v(xcol.xc6.snb)=0
.ic v(xcol.xc7.sn)={vdd}    v(xcol.xc7.snb)=0
.ic v(xcol.xc8.sn)={vdd}    v(xcol.xc8.snb)=0
.ic v(xcol.xc9.sn)={vdd}    v(xcol.xc9.snb)=0
.ic v(xcol.xc10.sn)={vdd}   v(xcol.xc10.snb)=0
.ic v(xcol.xc11.sn)={vdd}   v(xcol.xc11.snb)=0
.ic v(xcol.xc13.sn)={vdd}   v(xcol.xc13.snb)=0
.ic v(xcol.xc14.sn)={vdd}   v(xcol.xc14.snb)=0
.ic v(xcol.xc15.sn)={vdd}   v(xcol.xc15.snb)=0
.ic v(xcol.xper.q)=0        v(xcol.xper.qb)={vdd}
.ic v(xcol.xper.dqb)={vdd}  v(xcol.xper.dq)=0
.ic v(xcol.xper.ws1)={vdd}  v(xcol.wb)=0      
.ic v(xtim.rqb)={vdd}       v(xtim.rq)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The post script takes t_acc for each read that flips the latch, from RWL at
* 50% to q at 50%. A precharge-every-read column is preset to 0, so its data 0
* reads are timed to the rising reset input srblb instead. Reads marked none
* are correct predictions, which leave the latch at its preset.

* reltol=1e-3 moved every t_acc at ss, 0 C by under 1 ps against 1e-4 in 2.7
* times less CPU; the 20 ps step stays, since 100 ps moved t_acc by 15 ps.
.option method=gear reltol=1e-3
.save v(clk) v(pch) v(vdd) v(dout) v(xcol.xper.q) v(xcol.xper.srblb) v(rbl) v(rblb) v(rwl3) v(rwl12)
+     v(xcol.xper.en_rbl_b) v(xcol.xper.en_rblb_b) v(xcol.xper.en_rbl) v(xcol.xper.en_rblb)
+     i(vdd) i(vtim) i(vcol)

.control
set wr_vecnames
set wr_singlescale
tran 20p 181n
wrdata access.dat v(clk) v(pch) v(vdd) v(dout) v(xcol.xper.q) v(xcol.xper.srblb) v(rbl) v(rblb) v(rwl3) v(rwl12) v(xcol.xper.en_rbl_b) v(xcol.xper.en_rblb_b) v(xcol.xper.en_rbl) v(xcol.xper.en_rblb)

* charge of four precharge-every-read cycles and of five hit cycles, by supply
meas tran q_per_all integ i(vdd)  from=12.5n  to=32.5n
meas tran q_per_tim integ i(vtim) from=12.5n  to=32.5n
meas tran q_per_col integ i(vcol) from=12.5n  to=32.5n
meas tran q_hit_all integ i(vdd)  from=152.5n to=177.5n
meas tran q_hit_tim integ i(vtim) from=152.5n to=177.5n
meas tran q_hit_col integ i(vcol) from=152.5n to=177.5n

echo "name         cycle  rwl    line   node              edge  data" > access_reads.txt
echo "per_0_init   1      rwl12  rblb   xcol.xper.srblb   rise  0" >> access_reads.txt
echo "per_0_after0 2      rwl12  rblb   xcol.xper.srblb   rise  0" >> access_reads.txt
echo "per_1_after0 3      rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "per_1_after1 4      rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "per_0_after1 5      rwl12  rblb   xcol.xper.srblb   rise  0" >> access_reads.txt
echo "pc1_0_miss   8      rwl12  rblb   xcol.xper.q       fall  0" >> access_reads.txt
echo "pc1_1_amiss  9      rwl3   rblb   xcol.xper.q       none  1" >> access_reads.txt
echo "pc1_1_ahit   10     rwl3   rblb   xcol.xper.q       none  1" >> access_reads.txt
echo "pc1_0_ahit   11     rwl12  rblb   xcol.xper.q       fall  0" >> access_reads.txt
echo "pc1_0_amiss  12     rwl12  rblb   xcol.xper.q       fall  0" >> access_reads.txt
echo "pc0_1_miss   15     rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "pc0_0_amiss  16     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "pc0_0_ahit   17     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "pc0_1_ahit   18     rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "pc0_1_amiss  19     rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "pp_0_miss    22     rwl12  rblb   xcol.xper.q       fall  0" >> access_reads.txt
echo "pp_0_amiss   23     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "pp_1_ahit    24     rwl3   rbl    xcol.xper.q       rise  1" >> access_reads.txt
echo "pp_1_amiss   25     rwl3   rblb   xcol.xper.q       none  1" >> access_reads.txt
echo "pp_0_ahit    26     rwl12  rblb   xcol.xper.q       fall  0" >> access_reads.txt
echo "run_hit_1    29     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "run_hit_2    30     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "run_hit_3    31     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "run_hit_4    32     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "run_hit_5    33     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
echo "run_hit_6    34     rwl12  rbl    xcol.xper.q       none  0" >> access_reads.txt
rusage time
.endc

.end
