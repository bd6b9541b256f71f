* ifreg_setup.sp : setup and hold of the interface registers
* ----------------------------------------------------------------------------
* scripts/ifreg_setup.py writes corner.sp (models, temperature, vsupply) and
* stimulus.sp (lead, lag, rising) and runs this deck in ngspice. The deck
* loads its own models, because it runs outside signoff.

.include corner.sp
.include sg13g2_stdcell.spice
.include cells.sp
.include stimulus.sp

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd  vdd 0 {vsupply}
vss  vss 0 0

* Edges at 2 ns (start state) and 7 ns (measured), through a kit buffer.
vclk clk_src 0 pwl(0 0 2n 0 2.08n {vsupply} 4.5n {vsupply} 4.58n 0 7n 0 7.08n {vsupply} 9.5n {vsupply} 9.58n 0)
xclkbuf clk clk_src vdd vss sg13g2_buf_8

* ----------------------------------------------------------------------------
* Data under test
* ----------------------------------------------------------------------------
* rd_en_d, row_load and wb_load move from their start level to the other
* one at lead before the measured edge, and back at lag after it. wr_row_d0
* is 1 from 3 ns, so wr_row0 rises only where row_load opens the gate.
.param start = {1 - rising}
.param final = {rising}
vre  re_src 0 pwl(0 {start*vsupply} {7n-lead} {start*vsupply} {7n-lead+80p} {final*vsupply}
+                 {7n+lag} {final*vsupply} {7n+lag+80p} {start*vsupply})
vrl  rl_src 0 pwl(0 {vsupply} 2.5n {vsupply} 2.58n 0 {7n-lead-1n} 0 {7n-lead-1n+80p} {start*vsupply}
+                 {7n-lead} {start*vsupply} {7n-lead+80p} {final*vsupply}
+                 {7n+lag} {final*vsupply} {7n+lag+80p} {start*vsupply})
vwb  wb_src 0 pwl(0 {start*vsupply} {7n-lead} {start*vsupply} {7n-lead+80p} {final*vsupply})
vwr  wr_src 0 pwl(0 0 3n 0 3.08n {vsupply})
xrebuf rd_en_d   re_src vdd vss sg13g2_buf_2
xrlbuf row_load  rl_src vdd vss sg13g2_buf_2
xwbbuf wb_load   wb_src vdd vss sg13g2_buf_2
xwrbuf wr_row_d0 wr_src vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Interface registers
* ----------------------------------------------------------------------------
* row_load is 1 at the first edge, so the gated row register starts at 0.
xifreg clk vss vss vss vss rd_en_d wr_row_d0 vss vss vss vss vss row_load vss wb_load
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rd_row0 rd_row1 rd_row2 rd_row3 rd_en wr_row0 wr_row1 wr_row2 wr_row3 wr_en wr_sel
+ wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9
+ wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 clk_dout clk_wb wb_sel vdd vss tg_ifreg

* estimated loads of the decoder, timing block and write drivers
crd_en  rd_en   0 10f
cwr_row wr_row0 0 8f
cwb_sel wb_sel  0 20f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Probes in units of the supply, so that one set of thresholds serves every
* corner. They load no node of the circuit.
bclk   p_clk   0 v = v(clk) / vsupply
ben    p_en    0 v = v(rd_en) / vsupply
brow   p_row   0 v = v(wr_row0) / vsupply
bgate  p_gate  0 v = v(xifreg.clk_row) / vsupply
bsel   p_sel   0 v = v(wb_sel) / vsupply
bend   p_end   0 v = v(rd_en_d) / vsupply
bload  p_load  0 v = v(row_load) / vsupply
bwb    p_wb    0 v = v(wb_load) / vsupply

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 10n 1n 20p
meas tran t_clock    when v(p_clk)=0.5 rise=2
meas tran t_en_rise  when v(p_en)=0.5 rise=1 from=6n
meas tran t_en_fall  when v(p_en)=0.5 fall=1 from=6n
meas tran t_row      when v(p_row)=0.5 rise=1 from=6n
meas tran gate_peak  max v(p_gate) from=6.5n to=9.5n
meas tran en_end     find v(p_en) at=9.4n
meas tran row_end    find v(p_row) at=9.4n
meas tran sel_high   find v(p_sel) at=8.2n
meas tran t_en_data  when v(p_end)=0.5 cross=last
meas tran t_row_data when v(p_load)=0.5 cross=last
meas tran t_wb_data  when v(p_wb)=0.5 cross=last
quit
.endc

.end
