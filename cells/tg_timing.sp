* ----------------------------------------------------------------------------
* tg_timing.sp : precharge pulse and wordline enables from CLK
* ----------------------------------------------------------------------------

.subckt tg_timing clk rd_en wr_en pch pchb rwl_en wwl_en vdd vss

* ----------------------------------------------------------------------------
* Replica of the DOUT path
* ----------------------------------------------------------------------------
* The DOUT flip-flops are clocked through the DOUT gate of tg_ifreg, whose
* output stage drives sixteen columns and 32 fF of wire. The replica copies
* that stage at a quarter of its width into a quarter of its load, then a
* toggling copy of the DOUT flip-flop. A two-high stack on each slave rail
* stands in for a column's line-enable gate, and the pulse gate and its
* drivers follow it, so pch reaches the columns after their enables have
* settled.

* clock gate at quarter scale, enable held high
xgcp  gclkb   clk     vdd vdd  sg13_lv_pmos w=0.21u l=0.13u  $ sg13g2_lgcp_1 nand at a quarter
xgen  gclkb   vdd     gn1 vss  sg13_lv_nmos w=0.16u l=0.13u  $ sg13g2_lgcp_1 nand at a quarter, enable on
xgcn  gn1     clk     vss vss  sg13_lv_nmos w=0.16u l=0.13u  $ sg13g2_lgcp_1 nand at a quarter
xgop  gclk    gclkb   vdd vdd  sg13_lv_pmos w=0.28u l=0.13u  $ sg13g2_lgcp_1 output at a quarter
xgon  gclk    gclkb   vss vss  sg13_lv_nmos w=0.19u l=0.13u  $ sg13g2_lgcp_1 output at a quarter
xcg   gclk    vss     cparasitic c=11.5f                             $ a quarter of the clk_dout bus, less this flip-flop

* local clock
xrc1p rckb    gclk    vdd vdd  sg13_lv_pmos w=0.40u l=0.13u  $ copy of the DOUT flip-flop
xrc1n rckb    gclk    vss vss  sg13_lv_nmos w=0.20u l=0.13u  $ copy of the DOUT flip-flop
xrc2p rck     rckb    vdd vdd  sg13_lv_pmos w=0.80u l=0.13u  $ copy of the DOUT flip-flop
xrc2n rck     rckb    vss vss  sg13_lv_nmos w=0.40u l=0.13u  $ copy of the DOUT flip-flop

* master
xrm1n rd      rckb    rm1 vss  sg13_lv_nmos w=0.30u l=0.13u  $ copy of the DOUT flip-flop
xrm1p rd      rck     rm1 vdd  sg13_lv_pmos w=0.30u l=0.13u  $ copy of the DOUT flip-flop
xrm2p rm2     rm1     vdd vdd  sg13_lv_pmos w=1.00u l=0.13u  $ copy of the DOUT flip-flop
xrm2n rm2     rm1     vss vss  sg13_lv_nmos w=0.50u l=0.13u  $ copy of the DOUT flip-flop
xrm3p rm3     rm2     vdd vdd  sg13_lv_pmos w=1.00u l=0.13u  $ copy of the DOUT flip-flop
xrm3n rm3     rm2     vss vss  sg13_lv_nmos w=0.50u l=0.13u  $ copy of the DOUT flip-flop
xrf1p rf1     rm2     vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ copy of the DOUT flip-flop
xrf2p rm1     rckb    rf1 vdd  sg13_lv_pmos w=0.30u l=0.13u  $ copy of the DOUT flip-flop
xrf2n rm1     rck     rf2 vss  sg13_lv_nmos w=0.15u l=0.13u  $ copy of the DOUT flip-flop
xrf1n rf2     rm2     vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ copy of the DOUT flip-flop

* slave
xrs1n rm2     rck     rqb vss  sg13_lv_nmos w=0.40u l=0.13u  $ copy of the DOUT flip-flop
xrs1p rm2     rckb    rqb vdd  sg13_lv_pmos w=0.60u l=0.13u  $ copy of the DOUT flip-flop
xrs2n rm3     rck     rq  vss  sg13_lv_nmos w=0.40u l=0.13u  $ copy of the DOUT flip-flop
xrs2p rm3     rckb    rq  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ copy of the DOUT flip-flop
xrk1p rqb     rq      vdd vdd  sg13_lv_pmos w=0.15u l=0.30u  $ copy of the DOUT flip-flop
xrk1n rqb     rq      vss vss  sg13_lv_nmos w=0.15u l=0.30u  $ copy of the DOUT flip-flop
xrk2p rq      rqb     vdd vdd  sg13_lv_pmos w=0.15u l=0.30u  $ copy of the DOUT flip-flop
xrk2n rq      rqb     vss vss  sg13_lv_nmos w=0.15u l=0.30u  $ copy of the DOUT flip-flop

* output, the load of the DOUT driver on rqb without the pin
xrop  rout    rqb     vdd vdd  sg13_lv_pmos w=2.40u l=0.13u  $ copy of the DOUT flip-flop
xron  rout    rqb     vss vss  sg13_lv_nmos w=1.20u l=0.13u  $ copy of the DOUT flip-flop

* toggle feedback
xrtp  rd      rout    vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, rd is needed only at the next edge
xrtn  rd      rout    vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, rd is needed only at the next edge

* line-enable gate copies, the input next to the output as in the column
xta1p ta1     vss     vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ column's enable stack, held on
xta2p tp      rqb     ta1 vdd  sg13_lv_pmos w=1.20u l=0.13u  $ column's enable stack
xta1n tp      rqb     ta2 vss  sg13_lv_nmos w=0.60u l=0.13u  $ column's enable stack
xta2n ta2     vdd     vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ column's enable stack, held on
xtb1p tb1     vss     vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ mirror of xta1p
xtb2p tpb     rq      tb1 vdd  sg13_lv_pmos w=1.20u l=0.13u  $ mirror of xta2p
xtb1n tpb     rq      tb2 vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xta1n
xtb2n tb2     vdd     vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xta2n
xcta  tp      vss     cparasitic c=4f                                $ precharge and pull-down gates of a column
xctb  tpb     vss     cparasitic c=4f                                $ mirror of xcta

* ----------------------------------------------------------------------------
* Precharge pulse
* ----------------------------------------------------------------------------

* delay chains, set the pch width, about 0.5 ns at ss. tpd is tpb delayed
* and inverted, tpdb is tp delayed and inverted, so each end of the pulse
* comes from the same rail as its start and both pulse polarities are
* equally wide. The RWL enable path below carries two stages of the same
* long channel, so RWL rises after pch ends at every corner.
xd1p  d1      tpb     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, slow stage
xd1n  d1      tpb     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, slow stage
xd2p  d2      d1      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, slow stage
xd2n  d2      d1      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, slow stage
xd3p  d3      d2      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, slow stage
xd3n  d3      d2      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, slow stage
xd4p  d4      d3      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, slow stage
xd4n  d4      d3      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, slow stage
xd5p  tpd     d4      vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives two gates
xd5n  tpd     d4      vss vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives two gates
xe1p  e1      tp      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ copy of xd1p
xe1n  e1      tp      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ copy of xd1n
xe2p  e2      e1      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ copy of xd2p
xe2n  e2      e1      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ copy of xd2n
xe3p  e3      e2      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ copy of xd3p
xe3n  e3      e2      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ copy of xd3n
xe4p  e4      e3      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ copy of xd4p
xe4n  e4      e3      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ copy of xd4n
xe5p  tpdb    e4      vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ copy of xd5p
xe5n  tpdb    e4      vss vss  sg13_lv_nmos w=0.30u l=0.13u  $ copy of xd5n

* pulse, pcxb = tp xnor tpd
xx1n  pcxb    tp      xx1 vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, first stage of the taper
xx2n  xx1     tpdb    vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, first stage of the taper
xx3n  pcxb    tpb     xx3 vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, first stage of the taper
xx4n  xx3     tpd     vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, first stage of the taper
xx1p  xp1     tp      vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, first stage of the taper
xx2p  xp1     tpdb    vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, first stage of the taper
xx3p  pcxb    tpb     xp1 vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, first stage of the taper
xx4p  pcxb    tpd     xp1 vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, first stage of the taper

* tapered drivers, pch ~180 fF and pchb ~140 fF with sixteen columns and wire
xb1p  pcx     pcxb    vdd vdd  sg13_lv_pmos w=1.20u l=0.13u  $ fan-out ~3
xb1n  pcx     pcxb    vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ fan-out ~3
xb2p  pcm     pcx     vdd vdd  sg13_lv_pmos w=3.20u l=0.13u  $ fan-out ~3
xb2n  pcm     pcx     vss vss  sg13_lv_nmos w=1.60u l=0.13u  $ fan-out ~3
xb3p  pch     pcm     vdd vdd  sg13_lv_pmos w=8.00u l=0.13u  $ ~80 ps edge into the pch bus at ss
xb3n  pch     pcm     vss vss  sg13_lv_nmos w=4.00u l=0.13u  $ ~80 ps edge into the pch bus at ss
xb4p  pcn     pcm     vdd vdd  sg13_lv_pmos w=2.40u l=0.13u  $ fan-out ~3, keeps pchb one stage behind pch
xb4n  pcn     pcm     vss vss  sg13_lv_nmos w=1.20u l=0.13u  $ fan-out ~3, keeps pchb one stage behind pch
xb5p  pchb    pcn     vdd vdd  sg13_lv_pmos w=6.00u l=0.13u  $ ~80 ps edge into the pchb bus at ss
xb5n  pchb    pcn     vss vss  sg13_lv_nmos w=3.00u l=0.13u  $ ~80 ps edge into the pchb bus at ss

* ----------------------------------------------------------------------------
* Wordline enables
* ----------------------------------------------------------------------------
* pending, rm1 xor tp delayed by two stages, is high from the fall of clk,
* when the replica master opens, until shortly after tp toggles. Gated with
* clk it spans the rising edge to that point. It changes only while clk is low
* or from one input, so neither enable glitches. It ends early in pch because
* the decoder and wordline take about as long as the rest of the pulse, so RWL
* reaches 50% as pch ends.

xw1n  pendx   rm1     xw1 vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, releases RWL
xw2n  xw1     tp      vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, releases RWL
xw3n  pendx   rm2     xw3 vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, releases RWL
xw4n  xw3     tpb     vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, releases RWL
xw1p  wp1     rm1     vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ two in series
xw2p  wp1     tp      vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ two in series
xw3p  pendx   rm2     wp1 vdd  sg13_lv_pmos w=0.60u l=0.13u  $ two in series
xw4p  pendx   tpb     wp1 vdd  sg13_lv_pmos w=0.60u l=0.13u  $ two in series

* four stages, so that RWL reaches 50% as pch ends. Two are long-channel
* like the pulse's delay chain, so the wordline tracks the pulse's end over the
* corners and does not rise while the precharge is still on.
xpd1p pendy   pendx   vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ minimum, adds one stage
xpd1n pendy   pendx   vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, adds one stage
xpd2p pendz   pendy   vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, tracks the pulse chain
xpd2n pendz   pendy   vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, tracks the pulse chain
xpd3p pendw   pendz   vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, tracks the pulse chain
xpd3n pendw   pendz   vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, tracks the pulse chain
xpd4p pending pendw   vdd vdd  sg13_lv_pmos w=1.00u l=0.13u  $ drives the enable gates
xpd4n pending pendw   vss vss  sg13_lv_nmos w=0.50u l=0.13u  $ drives the enable gates

* read, rwl_en = !(!rd_en + clk pending)
xrdp  rd_enb  rd_en   vdd vdd  sg13_lv_pmos w=0.30u l=0.13u  $ rd_en settles long before pch ends
xrdn  rd_enb  rd_en   vss vss  sg13_lv_nmos w=0.15u l=0.13u  $ rd_en settles long before pch ends
xr1p  rr1     clk     vdd vdd  sg13_lv_pmos w=3.00u l=0.13u  $ two in series, sixteen decoder gates and wire
xr2p  rr1     pending vdd vdd  sg13_lv_pmos w=3.00u l=0.13u  $ two in series, sixteen decoder gates and wire
xr3p  rwl_en  rd_enb  rr1 vdd  sg13_lv_pmos w=3.00u l=0.13u  $ two in series, sixteen decoder gates and wire
xr1n  rwl_en  clk     rr2 vss  sg13_lv_nmos w=1.00u l=0.13u  $ two in series, closes RWL at the edge
xr2n  rr2     pending vss vss  sg13_lv_nmos w=1.00u l=0.13u  $ two in series, closes RWL at the edge
xr3n  rwl_en  rd_enb  vss vss  sg13_lv_nmos w=0.50u l=0.13u  $ idle hold only

* write, wwl_en = x & !x delayed, x = wr_en & !pendx. The window opens as
* the replica settles after the rising edge and lasts thirteen stages of the
* pulse chain's size, whatever the CLK duty, so that WWL is back at ground
* before the next write's row and data arrive. It closes earlier only if the
* replica master changes first after a short high phase. The stages switch
* in writes alone.
xsp   settled pendx   vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives one nand input
xsn   settled pendx   vss vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives one nand input
xv1p  wwb     wr_en   vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ parallel
xv2p  wwb     settled vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ parallel
xv1n  wwb     wr_en   v1  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xv2n  v1      settled vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, settled changes last
xxp   wx      wwb     vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the chain and one nand input
xxn   wx      wwb     vss vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the chain and one nand input
xc1p  wc1     wx      vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc1n  wc1     wx      vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc2p  wc2     wc1     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc2n  wc2     wc1     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc3p  wc3     wc2     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc3n  wc3     wc2     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc4p  wc4     wc3     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc4n  wc4     wc3     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc5p  wc5     wc4     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc5n  wc5     wc4     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc6p  wc6     wc5     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc6n  wc6     wc5     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc7p  wc7     wc6     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc7n  wc7     wc6     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc8p  wc8     wc7     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc8n  wc8     wc7     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc9p  wc9     wc8     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc9n  wc9     wc8     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc10p wc10    wc9     vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc10n wc10    wc9     vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc11p wc11    wc10    vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc11n wc11    wc10    vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc12p wc12    wc11    vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc12n wc12    wc11    vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc13p wxd     wc12    vdd vdd  sg13_lv_pmos w=0.30u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xc13n wxd     wc12    vss vss  sg13_lv_nmos w=0.15u l=0.34u  $ long channel, ~0.11 ns at ss, 85 C
xg1p  wgb     wx      vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ parallel
xg2p  wgb     wxd     vdd vdd  sg13_lv_pmos w=0.60u l=0.13u  $ parallel
xg1n  wgb     wx      g1  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xg2n  g1      wxd     vss vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, the chain ends the window
xwep  wwl_en  wgb     vdd vdd  sg13_lv_pmos w=2.00u l=0.13u  $ sixteen decoder gates and wire, ~30 fF
xwen  wwl_en  wgb     vss vss  sg13_lv_nmos w=1.00u l=0.13u  $ half the pmos

.ends tg_timing
