* ----------------------------------------------------------------------------
* tg_column.sp : sixteen gain cells with read and write periphery
* ----------------------------------------------------------------------------

.subckt tg_column
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pch pchb mode0 mode1 pconst clk_dout clk_wb wb_sel wdata wr_sel wr_en dout
+ rbl rblb wbl wblb vdd vss

* cells, row i on rwl<i> and wwl<i>
xc0    wwl0   rwl0   wbl wblb rbl rblb vss tg_cell
xc1    wwl1   rwl1   wbl wblb rbl rblb vss tg_cell
xc2    wwl2   rwl2   wbl wblb rbl rblb vss tg_cell
xc3    wwl3   rwl3   wbl wblb rbl rblb vss tg_cell
xc4    wwl4   rwl4   wbl wblb rbl rblb vss tg_cell
xc5    wwl5   rwl5   wbl wblb rbl rblb vss tg_cell
xc6    wwl6   rwl6   wbl wblb rbl rblb vss tg_cell
xc7    wwl7   rwl7   wbl wblb rbl rblb vss tg_cell
xc8    wwl8   rwl8   wbl wblb rbl rblb vss tg_cell
xc9    wwl9   rwl9   wbl wblb rbl rblb vss tg_cell
xc10   wwl10  rwl10  wbl wblb rbl rblb vss tg_cell
xc11   wwl11  rwl11  wbl wblb rbl rblb vss tg_cell
xc12   wwl12  rwl12  wbl wblb rbl rblb vss tg_cell
xc13   wwl13  rwl13  wbl wblb rbl rblb vss tg_cell
xc14   wwl14  rwl14  wbl wblb rbl rblb vss tg_cell
xc15   wwl15  rwl15  wbl wblb rbl rblb vss tg_cell

* read periphery
xper  rbl rblb pch pchb mode0 mode1 pconst clk_dout clk_wb wb_sel wdata dout wb vdd vss tg_colper

* write driver
xdrv  wdata wb wr_sel wr_en wbl wblb vdd vss tg_wdrv

.ends tg_column
