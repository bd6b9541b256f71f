* ----------------------------------------------------------------------------
* tg_wdrv.sp : write data select and WBL, WBLB drivers
* ----------------------------------------------------------------------------

.subckt tg_wdrv wdata wb wr_sel wr_en wbl wblb vdd vss

* data select, d = wr_sel ? wb : wdata
xsp  selb  wr_sel vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum
xsn  selb  wr_sel vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xtan wdata selb   d   vss  sg13_lv_nmos w=0.30u l=0.13u  $ pass gate, static within a cycle
xtap wdata wr_sel d   vdd  sg13_lv_pmos w=0.30u l=0.13u  $ pass gate, static within a cycle
xtbn wb    wr_sel d   vss  sg13_lv_nmos w=0.30u l=0.13u  $ pass gate, static within a cycle
xtbp wb    selb   d   vdd  sg13_lv_pmos w=0.30u l=0.13u  $ pass gate, static within a cycle
xdp  db    d      vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum
xdn  db    d      vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* wbl = wr_en & d
xa1p wbln  wr_en  vdd vdd  sg13_lv_pmos w=0.40u l=0.13u  $ parallel
xa2p wbln  d      vdd vdd  sg13_lv_pmos w=0.40u l=0.13u  $ parallel
xa1n wbln  wr_en  a1  vss  sg13_lv_nmos w=0.40u l=0.13u  $ two in series
xa2n a1    d      vss vss  sg13_lv_nmos w=0.40u l=0.13u  $ two in series
xaop wbl   wbln   vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ 16 drains, ~10 fF of wire and one 6 fF node
xaon wbl   wbln   vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ half the pmos, idle low

* wblb = wr_en & !d
xb1p wblbn wr_en  vdd vdd  sg13_lv_pmos w=0.40u l=0.13u  $ parallel
xb2p wblbn db     vdd vdd  sg13_lv_pmos w=0.40u l=0.13u  $ parallel
xb1n wblbn wr_en  b1  vss  sg13_lv_nmos w=0.40u l=0.13u  $ two in series
xb2n b1    db     vss vss  sg13_lv_nmos w=0.40u l=0.13u  $ two in series
xbop wblb  wblbn  vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ mirror of xaop
xbon wblb  wblbn  vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xaon

.ends tg_wdrv
