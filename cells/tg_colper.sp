* ----------------------------------------------------------------------------
* tg_colper.sp : read-column periphery with conditional precharge
* ----------------------------------------------------------------------------

.subckt tg_colper rbl rblb pch pchb mode0 mode1 pconst clk_dout clk_wb wb_sel wdata dout wb vdd vss

* ----------------------------------------------------------------------------
* Prediction select
* ----------------------------------------------------------------------------

* mode decode, static pins, so every device is minimum
xmd0p mode0b    mode0     vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ static pin, minimum
xmd0n mode0b    mode0     vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ static pin, minimum
xmd1p mode1b    mode1     vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ static pin, minimum
xmd1n mode1b    mode1     vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ static pin, minimum
xpp1p sppb      mode1     vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ sppb = !(mode1 & !mode0), static
xpp2p sppb      mode0b    vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ sppb = !(mode1 & !mode0), static
xpp1n sppb      mode1     pp1  vss  sg13_lv_nmos w=0.15u l=0.13u  $ sppb = !(mode1 & !mode0), static
xpp2n pp1       mode0b    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ sppb = !(mode1 & !mode0), static
xpc1p spcb      mode0     vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ spcb = !(mode0 & !mode1), static
xpc2p spcb      mode1b    vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ spcb = !(mode0 & !mode1), static
xpc1n spcb      mode0     pc1  vss  sg13_lv_nmos w=0.15u l=0.13u  $ spcb = !(mode0 & !mode1), static
xpc2n pc1       mode1b    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ spcb = !(mode0 & !mode1), static
xke1p perb      sppb      vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper enable, spp | spc
xke2p perb      spcb      vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper enable, spp | spc
xke1n perb      sppb      ke1  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper enable, spp | spc
xke2n ke1       spcb      vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper enable, spp | spc
xpkp  pconstb   pconst    vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ static pin, minimum
xpkn  pconstb   pconst    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ static pin, minimum

* en_rbl_b = spp Q + spc pconst, from the slave node dqb = !Q
xea1n ean       sppb      vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xea2n ean       dqb       vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, on the pch replica path
xea3n en_rbl_b  spcb      ean  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xea4n en_rbl_b  pconstb   ean  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xea1p en_rbl_b  sppb      ea1  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series
xea2p ea1       dqb       vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, on the pch replica path
xea3p en_rbl_b  spcb      ea2  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series
xea4p ea2       pconstb   vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series

* en_rblb_b = spp !Q + spc !pconst, from the slave node dq = Q
xeb1n ebn       sppb      vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xeb2n ebn       dq        vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series, on the pch replica path
xeb3n en_rblb_b spcb      ebn  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xeb4n en_rblb_b pconst    ebn  vss  sg13_lv_nmos w=0.60u l=0.13u  $ two in series
xeb1p en_rblb_b sppb      eb1  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series
xeb2p eb1       dq        vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series, on the pch replica path
xeb3p en_rblb_b spcb      eb2  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series
xeb4p eb2       pconst    vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ two in series

* complements for the latch
xeap  en_rbl    en_rbl_b  vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ latch gating, settles within pch
xean  en_rbl    en_rbl_b  vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ latch gating, settles within pch
xebp  en_rblb   en_rblb_b vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ latch gating, settles within pch
xebn  en_rblb   en_rblb_b vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ latch gating, settles within pch

* ----------------------------------------------------------------------------
* Conditional precharge and pull-down
* ----------------------------------------------------------------------------
* During pch each line is driven to its enable, high if it is precharged and
* low if it is the unselected line, so no read inherits a line state. The
* pull-down foot is shared because both enables are never high together, and
* in precharge-every-read, where both are low, it connects neither line.

xra1p ra1       en_rbl_b  vdd  vdd  sg13_lv_pmos w=3.00u l=0.13u  $ two in series, a line at 0 back to VDD within the short pch at ff
xra2p rbl       pchb      ra1  vdd  sg13_lv_pmos w=3.00u l=0.13u  $ pch device next to the line, isolates it in evaluation
xra1n rbl       en_rbl_b  foot vss  sg13_lv_nmos w=0.60u l=0.13u  $ beats a keeper left on by the last read
xrb1p rb1       en_rblb_b vdd  vdd  sg13_lv_pmos w=3.00u l=0.13u  $ mirror of xra1p
xrb2p rblb      pchb      rb1  vdd  sg13_lv_pmos w=3.00u l=0.13u  $ mirror of xra2p
xrb1n rblb      en_rblb_b foot vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xra1n
xfoot foot      pch       vss  vss  sg13_lv_nmos w=0.80u l=0.13u  $ shared pull-down foot, at most one line is pulled down

* gated cross-coupled keepers
xka   rbl       rblb      ka   vss  sg13_lv_nmos w=0.15u l=0.50u  $ weak, the pull-down and precharge override it
xkae  ka        perb      vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ off in precharge-every-read
xkb   rblb      rbl       kb   vss  sg13_lv_nmos w=0.15u l=0.50u  $ mirror of xka
xkbe  kb        perb      vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ mirror of xkae

* ----------------------------------------------------------------------------
* Sensing and set-reset latch
* ----------------------------------------------------------------------------

* skewed inverters, trip 0.57 V at ss and 0 C
xsap  srbl      rbl       vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ strong pmos raises the trip point
xsa1n srbl      rbl       sa1  vss  sg13_lv_nmos w=0.15u l=0.40u  $ two long nmos in series, weak and small on the line
xsa2n sa1       rbl       vss  vss  sg13_lv_nmos w=0.15u l=0.40u  $ two long nmos in series, weak and small on the line
xsbp  srblb     rblb      vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ mirror of xsap
xsb1n srblb     rblb      sb1  vss  sg13_lv_nmos w=0.15u l=0.40u  $ mirror of xsa1n
xsb2n sb1       rblb      vss  vss  sg13_lv_nmos w=0.15u l=0.40u  $ mirror of xsa2n

* The weak pull-downs above clear a sense output too slowly once its line is
* precharged again, so pch clears the output of each precharged line.
xsr1n srbl      pch       sr1  vss  sg13_lv_nmos w=0.60u l=0.13u  $ overpowers xsap while rbl is still low
xsr2n sr1       en_rbl    vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ only a precharged line, no toggle on the held line
xsr3n srblb     pch       sr2  vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xsr1n
xsr4n sr2       en_rblb   vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ mirror of xsr2n

* q = !(srblb en_rblb + pch en_rbl + qb)
xqa1n q         srblb     qa1  vss  sg13_lv_nmos w=0.80u l=0.13u  $ reset path, two in series
xqa2n qa1       en_rblb   vss  vss  sg13_lv_nmos w=0.80u l=0.13u  $ reset path, two in series
xqb1n q         pch       qb1  vss  sg13_lv_nmos w=0.60u l=0.13u  $ preset, two in series
xqb2n qb1       en_rbl    vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ preset, two in series
xqcn  q         qb        vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ feedback
xqa1p qp1       srblb     vdd  vdd  sg13_lv_pmos w=0.80u l=0.13u  $ three in series, ~0.25 ns from qb to q at ss
xqa2p qp1       en_rblb   vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ three in series, ~0.25 ns from qb to q at ss
xqb1p qp2       pch       qp1  vdd  sg13_lv_pmos w=1.00u l=0.13u  $ three in series, ~0.25 ns from qb to q at ss
xqb2p qp2       en_rbl    qp1  vdd  sg13_lv_pmos w=1.00u l=0.13u  $ three in series, ~0.25 ns from qb to q at ss
xqcp  q         qb        qp2  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ last in the stack, next to q

* qb = !(srbl en_rbl + pch en_rbl_b + q)
xqd1n qb        srbl      qd1  vss  sg13_lv_nmos w=0.80u l=0.13u  $ set path, two in series
xqd2n qd1       en_rbl    vss  vss  sg13_lv_nmos w=0.80u l=0.13u  $ set path, two in series
xqe1n qb        pch       qe1  vss  sg13_lv_nmos w=0.60u l=0.13u  $ preset, two in series
xqe2n qe1       en_rbl_b  vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ preset, two in series
xqfn  qb        q         vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ feedback
xqd1p qbp1      srbl      vdd  vdd  sg13_lv_pmos w=0.80u l=0.13u  $ three in series, ~0.25 ns from q to qb at ss
xqd2p qbp1      en_rbl    vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ three in series, ~0.25 ns from q to qb at ss
xqe1p qbp2      pch       qbp1 vdd  sg13_lv_pmos w=1.00u l=0.13u  $ three in series, ~0.25 ns from q to qb at ss
xqe2p qbp2      en_rbl_b  qbp1 vdd  sg13_lv_pmos w=1.00u l=0.13u  $ three in series, ~0.25 ns from q to qb at ss
xqfp  qb        q         qbp2 vdd  sg13_lv_pmos w=1.20u l=0.13u  $ last in the stack, next to qb

* The flip-flop inputs lie across the periphery, and their wire held q back
* by 1 ns on the drawn column, so they take qbuf, an inverter of qb, and q
* drives only the latch.
xqbp  qbuf      qb        vdd  vdd  sg13_lv_pmos w=1.20u l=0.13u  $ drives the wire to both flip-flop inputs
xqbn  qbuf      qb        vss  vss  sg13_lv_nmos w=0.60u l=0.13u  $ half the pmos

* ----------------------------------------------------------------------------
* DOUT flip-flop, captures qbuf at the rising edge of clk_dout
* ----------------------------------------------------------------------------
* The slave holds both rails, so Q and !Q reach the line enables one pass
* gate after the clock. The timing block holds a copy of this flip-flop as the
* replica that starts pch. Keep the two alike.

xdc1p dckb      clk_dout  vdd  vdd  sg13_lv_pmos w=0.40u l=0.13u  $ only load on clk_dout, shared by sixteen columns
xdc1n dckb      clk_dout  vss  vss  sg13_lv_nmos w=0.20u l=0.13u  $ only load on clk_dout, shared by sixteen columns
xdc2p dck       dckb      vdd  vdd  sg13_lv_pmos w=0.80u l=0.13u  $ drives four gates
xdc2n dck       dckb      vss  vss  sg13_lv_nmos w=0.40u l=0.13u  $ drives four gates

* master, open while clk_dout is low
xdm1n qbuf      dckb      dm1  vss  sg13_lv_nmos w=0.30u l=0.13u  $ input gate
xdm1p qbuf      dck       dm1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ input gate
xdm2p dm2       dm1       vdd  vdd  sg13_lv_pmos w=1.00u l=0.13u  $ drives the slave through its pass gate
xdm2n dm2       dm1       vss  vss  sg13_lv_nmos w=0.50u l=0.13u  $ drives the slave through its pass gate
xdm3p dm3       dm2       vdd  vdd  sg13_lv_pmos w=1.00u l=0.13u  $ drives the other slave rail
xdm3n dm3       dm2       vss  vss  sg13_lv_nmos w=0.50u l=0.13u  $ drives the other slave rail
xdf1p df1       dm2       vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xdf2p dm1       dckb      df1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xdf2n dm1       dck       df2  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum
xdf1n df2       dm2       vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum

* slave, open while clk_dout is high
xds1n dm2       dck       dqb  vss  sg13_lv_nmos w=0.40u l=0.13u  $ pass gate, !Q rail
xds1p dm2       dckb      dqb  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ pass gate, !Q rail
xds2n dm3       dck       dq   vss  sg13_lv_nmos w=0.40u l=0.13u  $ pass gate, Q rail
xds2p dm3       dckb      dq   vdd  sg13_lv_pmos w=0.60u l=0.13u  $ pass gate, Q rail
xdk1p dqb       dq        vdd  vdd  sg13_lv_pmos w=0.15u l=0.30u  $ weak cross-coupled hold, the pass gates overwrite it
xdk1n dqb       dq        vss  vss  sg13_lv_nmos w=0.15u l=0.30u  $ weak cross-coupled hold, the pass gates overwrite it
xdk2p dq        dqb       vdd  vdd  sg13_lv_pmos w=0.15u l=0.30u  $ weak cross-coupled hold, the pass gates overwrite it
xdk2n dq        dqb       vss  vss  sg13_lv_nmos w=0.15u l=0.30u  $ weak cross-coupled hold, the pass gates overwrite it

* output, ~20 fF of pin and wire plus the next stage
xdop  dout      dqb       vdd  vdd  sg13_lv_pmos w=2.40u l=0.13u  $ drives the DOUT pin
xdon  dout      dqb       vss  vss  sg13_lv_nmos w=1.20u l=0.13u  $ half the pmos

* ----------------------------------------------------------------------------
* Write-back flip-flop, captures wb_sel ? wdata : qbuf at the rising edge of clk_wb
* ----------------------------------------------------------------------------

* data select
xwsp  wselb     wb_sel    vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ static within a cycle, minimum
xwsn  wselb     wb_sel    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ static within a cycle, minimum
xwqn  qbuf      wselb     wd   vss  sg13_lv_nmos w=0.30u l=0.13u  $ pass gate
xwqp  qbuf      wb_sel    wd   vdd  sg13_lv_pmos w=0.30u l=0.13u  $ pass gate
xwdn  wdata     wb_sel    wd   vss  sg13_lv_nmos w=0.30u l=0.13u  $ pass gate
xwdp  wdata     wselb     wd   vdd  sg13_lv_pmos w=0.30u l=0.13u  $ pass gate

* local clock
xwc1p wckb      clk_wb    vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ only load on clk_wb
xwc1n wckb      clk_wb    vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ only load on clk_wb
xwc2p wck       wckb      vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives four gates
xwc2n wck       wckb      vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives four gates

* master
xwm1n wd        wckb      wm1  vss  sg13_lv_nmos w=0.30u l=0.13u  $ input gate
xwm1p wd        wck       wm1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ input gate
xwm2p wm2       wm1       vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u  $ drives the slave gate
xwm2n wm2       wm1       vss  vss  sg13_lv_nmos w=0.30u l=0.13u  $ drives the slave gate
xwf1p wf1       wm2       vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xwf2p wm1       wckb      wf1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xwf2n wm1       wck       wf2  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum
xwf1n wf2       wm2       vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum

* slave, whose loop inverter drives the write driver's data select
xws1n wm2       wck       ws1  vss  sg13_lv_nmos w=0.30u l=0.13u  $ pass gate into the slave
xws1p wm2       wckb      ws1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ pass gate into the slave
xws2p wb        ws1       vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper loop and output, one pass-gate input
xws2n wb        ws1       vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper loop and output, one pass-gate input
xwg1p wg1       wb        vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xwg2p ws1       wck       wg1  vdd  sg13_lv_pmos w=0.30u l=0.13u  $ keeper, minimum
xwg2n ws1       wckb      wg2  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum
xwg1n wg2       wb        vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ keeper, minimum

.ends tg_colper
