* ----------------------------------------------------------------------------
* tg_ifreg.sp : interface registers and array clock gates
* ----------------------------------------------------------------------------

.subckt tg_ifreg clk rd_row_d0 rd_row_d1 rd_row_d2 rd_row_d3 rd_en_d wr_row_d0 wr_row_d1 wr_row_d2
+ wr_row_d3 wr_en_d wr_sel_d row_load data_load wb_load wdata0 wdata1 wdata2 wdata3 wdata4 wdata5
+ wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 rd_row0 rd_row1
+ rd_row2 rd_row3 rd_en wr_row0 wr_row1 wr_row2 wr_row3 wr_en wr_sel wdata_q0 wdata_q1 wdata_q2
+ wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12
+ wdata_q13 wdata_q14 wdata_q15 clk_dout clk_wb wb_sel vdd vss

* ----------------------------------------------------------------------------
* Request registers, clocked at every edge
* ----------------------------------------------------------------------------
* One clock buffer serves the seven bits, so the CLK load is one small
* inverter. Each bit is a pass-gate master and slave with weak holding
* inverters, the same structure as the columns' DOUT flip-flop.

* local clock
xrc1p   rckb        clk         vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ only load on clk_core
xrc1n   rckb        clk         vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ only load on clk_core
xrc2p   rck         rckb        vdd   vdd  sg13_lv_pmos w=1.20u l=0.13u  $ fourteen pass gates and wire
xrc2n   rck         rckb        vss   vss  sg13_lv_nmos w=0.60u l=0.13u  $ fourteen pass gates and wire

* read row, into the decoder's address inverter and two predecode gates
xra0tn  rd_row_d0   rckb        ra0_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra0tp  rd_row_d0   rck         ra0_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra0mp  ra0_mb      ra0_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xra0mn  ra0_mb      ra0_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xra0kp  ra0_m       ra0_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra0kn  ra0_m       ra0_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra0sn  ra0_mb      rck         ra0_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra0sp  ra0_mb      rckb        ra0_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra0op  rd_row0     ra0_s       vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ ~8 fF of decoder gates and wire, inside the address budget
xra0on  rd_row0     ra0_s       vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ half the pmos
xra0hp  ra0_s       rd_row0     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra0hn  ra0_s       rd_row0     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xra1tn  rd_row_d1   rckb        ra1_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra1tp  rd_row_d1   rck         ra1_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra1mp  ra1_mb      ra1_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xra1mn  ra1_mb      ra1_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xra1kp  ra1_m       ra1_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra1kn  ra1_m       ra1_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra1sn  ra1_mb      rck         ra1_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra1sp  ra1_mb      rckb        ra1_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra1op  rd_row1     ra1_s       vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ ~8 fF of decoder gates and wire, inside the address budget
xra1on  rd_row1     ra1_s       vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ half the pmos
xra1hp  ra1_s       rd_row1     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra1hn  ra1_s       rd_row1     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xra2tn  rd_row_d2   rckb        ra2_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra2tp  rd_row_d2   rck         ra2_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra2mp  ra2_mb      ra2_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xra2mn  ra2_mb      ra2_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xra2kp  ra2_m       ra2_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra2kn  ra2_m       ra2_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra2sn  ra2_mb      rck         ra2_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra2sp  ra2_mb      rckb        ra2_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra2op  rd_row2     ra2_s       vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ ~8 fF of decoder gates and wire, inside the address budget
xra2on  rd_row2     ra2_s       vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ half the pmos
xra2hp  ra2_s       rd_row2     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra2hn  ra2_s       rd_row2     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xra3tn  rd_row_d3   rckb        ra3_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra3tp  rd_row_d3   rck         ra3_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xra3mp  ra3_mb      ra3_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xra3mn  ra3_mb      ra3_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xra3kp  ra3_m       ra3_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra3kn  ra3_m       ra3_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra3sn  ra3_mb      rck         ra3_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra3sp  ra3_mb      rckb        ra3_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xra3op  rd_row3     ra3_s       vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ ~8 fF of decoder gates and wire, inside the address budget
xra3on  rd_row3     ra3_s       vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ half the pmos
xra3hp  ra3_s       rd_row3     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xra3hn  ra3_s       rd_row3     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* read enable, into the timing block and the DOUT gate enable
xretn   rd_en_d     rckb        re_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xretp   rd_en_d     rck         re_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xremp   re_mb       re_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xremn   re_mb       re_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xrekp   re_m        re_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xrekn   re_m        re_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xresn   re_mb       rck         re_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xresp   re_mb       rckb        re_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xreop   rd_en       re_s        vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ two gates and wire
xreon   rd_en       re_s        vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ half the pmos
xrehp   re_s        rd_en       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xrehn   re_s        rd_en       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* write enable, into the timing block and sixteen write drivers
xwetn   wr_en_d     rckb        we_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwetp   wr_en_d     rck         we_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwemp   we_mb       we_m        vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ drives the large output stage
xwemn   we_mb       we_m        vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ drives the large output stage
xwekp   we_m        we_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwekn   we_m        we_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwesn   we_mb       rck         we_s  vss  sg13_lv_nmos w=0.60u l=0.13u  $ twice minimum, drives the large output stage
xwesp   we_mb       rckb        we_s  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ twice minimum, drives the large output stage
xweop   wr_en       we_s        vdd   vdd  sg13_lv_pmos w=3.00u l=0.13u  $ ~60 fF of gates and wire, settles before WWL opens
xweon   wr_en       we_s        vss   vss  sg13_lv_nmos w=1.50u l=0.13u  $ half the pmos
xwehp   we_s        wr_en       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwehn   we_s        wr_en       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* write select, into sixteen write drivers and both enable gates
xwstn   wr_sel_d    rckb        ws_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwstp   wr_sel_d    rck         ws_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwsmp   ws_mb       ws_m        vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ drives the large output stage
xwsmn   ws_mb       ws_m        vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ drives the large output stage
xwskp   ws_m        ws_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwskn   ws_m        ws_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwssn   ws_mb       rck         ws_s  vss  sg13_lv_nmos w=0.60u l=0.13u  $ twice minimum, drives the large output stage
xwssp   ws_mb       rckb        ws_s  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ twice minimum, drives the large output stage
xwsop   wr_sel      ws_s        vdd   vdd  sg13_lv_pmos w=2.00u l=0.13u  $ ~50 fF of gates and wire, static in the cycle
xwson   wr_sel      ws_s        vss   vss  sg13_lv_nmos w=1.00u l=0.13u  $ half the pmos
xwshp   ws_s        wr_sel      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwshn   ws_s        wr_sel      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* ----------------------------------------------------------------------------
* Write row, clocked at slots, writes and START
* ----------------------------------------------------------------------------

* clock gate and local clock
xrowgate clk_row     clk         row_load    vdd vss sg13g2_lgcp_1
xwc1p   wckb        clk_row     vdd   vdd  sg13_lv_pmos w=0.40u l=0.13u  $ light load on the gated clock
xwc1n   wckb        clk_row     vss   vss  sg13_lv_nmos w=0.20u l=0.13u  $ light load on the gated clock
xwc2p   wck         wckb        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ eight pass gates
xwc2n   wck         wckb        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ eight pass gates

xwa0tn  wr_row_d0   wckb        wa0_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa0tp  wr_row_d0   wck         wa0_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa0mp  wa0_mb      wa0_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xwa0mn  wa0_mb      wa0_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xwa0kp  wa0_m       wa0_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa0kn  wa0_m       wa0_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa0sn  wa0_mb      wck         wa0_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa0sp  wa0_mb      wckb        wa0_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa0op  wr_row0     wa0_s       vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ write decoder inputs, WWL opens ~1 ns after the edge
xwa0on  wr_row0     wa0_s       vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ half the pmos
xwa0hp  wa0_s       wr_row0     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa0hn  wa0_s       wr_row0     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xwa1tn  wr_row_d1   wckb        wa1_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa1tp  wr_row_d1   wck         wa1_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa1mp  wa1_mb      wa1_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xwa1mn  wa1_mb      wa1_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xwa1kp  wa1_m       wa1_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa1kn  wa1_m       wa1_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa1sn  wa1_mb      wck         wa1_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa1sp  wa1_mb      wckb        wa1_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa1op  wr_row1     wa1_s       vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ write decoder inputs, WWL opens ~1 ns after the edge
xwa1on  wr_row1     wa1_s       vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ half the pmos
xwa1hp  wa1_s       wr_row1     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa1hn  wa1_s       wr_row1     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xwa2tn  wr_row_d2   wckb        wa2_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa2tp  wr_row_d2   wck         wa2_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa2mp  wa2_mb      wa2_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xwa2mn  wa2_mb      wa2_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xwa2kp  wa2_m       wa2_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa2kn  wa2_m       wa2_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa2sn  wa2_mb      wck         wa2_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa2sp  wa2_mb      wckb        wa2_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa2op  wr_row2     wa2_s       vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ write decoder inputs, WWL opens ~1 ns after the edge
xwa2on  wr_row2     wa2_s       vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ half the pmos
xwa2hp  wa2_s       wr_row2     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa2hn  wa2_s       wr_row2     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xwa3tn  wr_row_d3   wckb        wa3_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa3tp  wr_row_d3   wck         wa3_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xwa3mp  wa3_mb      wa3_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xwa3mn  wa3_mb      wa3_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xwa3kp  wa3_m       wa3_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa3kn  wa3_m       wa3_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa3sn  wa3_mb      wck         wa3_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa3sp  wa3_mb      wckb        wa3_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xwa3op  wr_row3     wa3_s       vdd   vdd  sg13_lv_pmos w=1.00u l=0.13u  $ write decoder inputs, WWL opens ~1 ns after the edge
xwa3on  wr_row3     wa3_s       vss   vss  sg13_lv_nmos w=0.50u l=0.13u  $ half the pmos
xwa3hp  wa3_s       wr_row3     vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xwa3hn  wa3_s       wr_row3     vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* ----------------------------------------------------------------------------
* Write data, clocked only at writes and START
* ----------------------------------------------------------------------------

* clock gate and local clock
xdatagate clk_data    clk         data_load   vdd vss sg13g2_lgcp_1
xdc1p   dckb        clk_data    vdd   vdd  sg13_lv_pmos w=0.80u l=0.13u  $ only load on the gated clock
xdc1n   dckb        clk_data    vss   vss  sg13_lv_nmos w=0.40u l=0.13u  $ only load on the gated clock
xdc2p   dck         dckb        vdd   vdd  sg13_lv_pmos w=1.60u l=0.13u  $ thirty-two pass gates and wire
xdc2n   dck         dckb        vss   vss  sg13_lv_nmos w=0.80u l=0.13u  $ thirty-two pass gates and wire

xd0tn   wdata0      dckb        d0_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd0tp   wdata0      dck         d0_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd0mp   d0_mb       d0_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd0mn   d0_mb       d0_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd0kp   d0_m        d0_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd0kn   d0_m        d0_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd0sn   d0_mb       dck         d0_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd0sp   d0_mb       dckb        d0_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd0op   wdata_q0    d0_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd0on   wdata_q0    d0_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd0hp   d0_s        wdata_q0    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd0hn   d0_s        wdata_q0    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd1tn   wdata1      dckb        d1_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd1tp   wdata1      dck         d1_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd1mp   d1_mb       d1_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd1mn   d1_mb       d1_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd1kp   d1_m        d1_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd1kn   d1_m        d1_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd1sn   d1_mb       dck         d1_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd1sp   d1_mb       dckb        d1_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd1op   wdata_q1    d1_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd1on   wdata_q1    d1_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd1hp   d1_s        wdata_q1    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd1hn   d1_s        wdata_q1    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd2tn   wdata2      dckb        d2_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd2tp   wdata2      dck         d2_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd2mp   d2_mb       d2_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd2mn   d2_mb       d2_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd2kp   d2_m        d2_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd2kn   d2_m        d2_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd2sn   d2_mb       dck         d2_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd2sp   d2_mb       dckb        d2_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd2op   wdata_q2    d2_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd2on   wdata_q2    d2_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd2hp   d2_s        wdata_q2    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd2hn   d2_s        wdata_q2    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd3tn   wdata3      dckb        d3_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd3tp   wdata3      dck         d3_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd3mp   d3_mb       d3_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd3mn   d3_mb       d3_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd3kp   d3_m        d3_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd3kn   d3_m        d3_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd3sn   d3_mb       dck         d3_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd3sp   d3_mb       dckb        d3_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd3op   wdata_q3    d3_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd3on   wdata_q3    d3_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd3hp   d3_s        wdata_q3    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd3hn   d3_s        wdata_q3    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd4tn   wdata4      dckb        d4_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd4tp   wdata4      dck         d4_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd4mp   d4_mb       d4_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd4mn   d4_mb       d4_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd4kp   d4_m        d4_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd4kn   d4_m        d4_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd4sn   d4_mb       dck         d4_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd4sp   d4_mb       dckb        d4_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd4op   wdata_q4    d4_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd4on   wdata_q4    d4_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd4hp   d4_s        wdata_q4    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd4hn   d4_s        wdata_q4    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd5tn   wdata5      dckb        d5_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd5tp   wdata5      dck         d5_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd5mp   d5_mb       d5_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd5mn   d5_mb       d5_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd5kp   d5_m        d5_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd5kn   d5_m        d5_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd5sn   d5_mb       dck         d5_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd5sp   d5_mb       dckb        d5_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd5op   wdata_q5    d5_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd5on   wdata_q5    d5_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd5hp   d5_s        wdata_q5    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd5hn   d5_s        wdata_q5    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd6tn   wdata6      dckb        d6_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd6tp   wdata6      dck         d6_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd6mp   d6_mb       d6_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd6mn   d6_mb       d6_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd6kp   d6_m        d6_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd6kn   d6_m        d6_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd6sn   d6_mb       dck         d6_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd6sp   d6_mb       dckb        d6_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd6op   wdata_q6    d6_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd6on   wdata_q6    d6_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd6hp   d6_s        wdata_q6    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd6hn   d6_s        wdata_q6    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd7tn   wdata7      dckb        d7_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd7tp   wdata7      dck         d7_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd7mp   d7_mb       d7_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd7mn   d7_mb       d7_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd7kp   d7_m        d7_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd7kn   d7_m        d7_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd7sn   d7_mb       dck         d7_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd7sp   d7_mb       dckb        d7_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd7op   wdata_q7    d7_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd7on   wdata_q7    d7_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd7hp   d7_s        wdata_q7    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd7hn   d7_s        wdata_q7    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd8tn   wdata8      dckb        d8_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd8tp   wdata8      dck         d8_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd8mp   d8_mb       d8_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd8mn   d8_mb       d8_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd8kp   d8_m        d8_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd8kn   d8_m        d8_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd8sn   d8_mb       dck         d8_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd8sp   d8_mb       dckb        d8_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd8op   wdata_q8    d8_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd8on   wdata_q8    d8_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd8hp   d8_s        wdata_q8    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd8hn   d8_s        wdata_q8    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd9tn   wdata9      dckb        d9_m  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd9tp   wdata9      dck         d9_m  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd9mp   d9_mb       d9_m        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd9mn   d9_mb       d9_m        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd9kp   d9_m        d9_mb       vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd9kn   d9_m        d9_mb       vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd9sn   d9_mb       dck         d9_s  vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd9sp   d9_mb       dckb        d9_s  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd9op   wdata_q9    d9_s        vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd9on   wdata_q9    d9_s        vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd9hp   d9_s        wdata_q9    vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd9hn   d9_s        wdata_q9    vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd10tn  wdata10     dckb        d10_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd10tp  wdata10     dck         d10_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd10mp  d10_mb      d10_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd10mn  d10_mb      d10_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd10kp  d10_m       d10_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd10kn  d10_m       d10_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd10sn  d10_mb      dck         d10_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd10sp  d10_mb      dckb        d10_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd10op  wdata_q10   d10_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd10on  wdata_q10   d10_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd10hp  d10_s       wdata_q10   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd10hn  d10_s       wdata_q10   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd11tn  wdata11     dckb        d11_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd11tp  wdata11     dck         d11_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd11mp  d11_mb      d11_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd11mn  d11_mb      d11_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd11kp  d11_m       d11_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd11kn  d11_m       d11_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd11sn  d11_mb      dck         d11_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd11sp  d11_mb      dckb        d11_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd11op  wdata_q11   d11_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd11on  wdata_q11   d11_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd11hp  d11_s       wdata_q11   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd11hn  d11_s       wdata_q11   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd12tn  wdata12     dckb        d12_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd12tp  wdata12     dck         d12_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd12mp  d12_mb      d12_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd12mn  d12_mb      d12_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd12kp  d12_m       d12_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd12kn  d12_m       d12_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd12sn  d12_mb      dck         d12_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd12sp  d12_mb      dckb        d12_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd12op  wdata_q12   d12_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd12on  wdata_q12   d12_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd12hp  d12_s       wdata_q12   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd12hn  d12_s       wdata_q12   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd13tn  wdata13     dckb        d13_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd13tp  wdata13     dck         d13_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd13mp  d13_mb      d13_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd13mn  d13_mb      d13_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd13kp  d13_m       d13_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd13kn  d13_m       d13_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd13sn  d13_mb      dck         d13_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd13sp  d13_mb      dckb        d13_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd13op  wdata_q13   d13_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd13on  wdata_q13   d13_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd13hp  d13_s       wdata_q13   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd13hn  d13_s       wdata_q13   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd14tn  wdata14     dckb        d14_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd14tp  wdata14     dck         d14_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd14mp  d14_mb      d14_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd14mn  d14_mb      d14_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd14kp  d14_m       d14_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd14kn  d14_m       d14_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd14sn  d14_mb      dck         d14_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd14sp  d14_mb      dckb        d14_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd14op  wdata_q14   d14_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd14on  wdata_q14   d14_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd14hp  d14_s       wdata_q14   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd14hn  d14_s       wdata_q14   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

xd15tn  wdata15     dckb        d15_m vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd15tp  wdata15     dck         d15_m vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives one inverter gate
xd15mp  d15_mb      d15_m       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave
xd15mn  d15_mb      d15_m       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave
xd15kp  d15_m       d15_mb      vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd15kn  d15_m       d15_mb      vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd15sn  d15_mb      dck         d15_s vss  sg13_lv_nmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd15sp  d15_mb      dckb        d15_s vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, drives the output stage
xd15op  wdata_q15   d15_s       vdd   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ one column's pass gates and wire
xd15on  wdata_q15   d15_s       vss   vss  sg13_lv_nmos w=0.30u l=0.13u  $ half the pmos
xd15hp  d15_s       wdata_q15   vdd   vdd  sg13_lv_pmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner
xd15hn  d15_s       wdata_q15   vss   vss  sg13_lv_nmos w=0.15u l=1.00u  $ long and weak, the pass gate overwrites it at every corner

* ----------------------------------------------------------------------------
* Array clocks
* ----------------------------------------------------------------------------
* The enables come from the registers above and from the controller's
* wb_load register, which all settle early in the high phase, before the
* gate latches open. The timing block's replica holds a copy of the DOUT
* gate, so both stay sg13g2_lgcp_1.

* DOUT gate, pulses at the edge after a user read
xdoutsel  dout_en     wr_sel      rd_en       vdd vss sg13g2_nor2b_1
xdoutgate clk_dout    clk         dout_en     vdd vss sg13g2_lgcp_1

* WB gate, pulses after a slot and for a merge
xwbgate   clk_wb      clk         wb_load     vdd vss sg13g2_lgcp_1

* A merge can follow a capture at the next edge, so wb_sel changes in the
* low phase, through a latch, and never next to a clk_wb edge.
xwbsel    wb_sel_d    wr_sel      wb_load     vdd vss sg13g2_nor2b_1
xwblatch  wb_sel      wb_sel_d    clk         vdd vdd vss sg13g2_dllrq_1

.ends tg_ifreg
