* ----------------------------------------------------------------------------
* tg_cell.sp : differential 3T+3T gain cell
* ----------------------------------------------------------------------------
* Data 1 stores sn high and snb low, so a read discharges rbl. Write ports idle
* low, so a stored high only decays towards zero.

.subckt tg_cell wwl rwl wbl wblb rbl rblb vss

* write devices
xmw   sn   wwl wbl  vss sg13_hv_nmos w=0.30u l=0.70u   $ thick oxide; leaks 10x less than at 0.45 um
xmwb  snb  wwl wblb vss sg13_hv_nmos w=0.30u l=0.70u   $ mirror of xmw

* storage devices
xms   xr   sn  vss  vss sg13_lv_nmos w=1.00u l=0.13u   $ sets the read current at V_ret on the extracted line
xmsb  xrb  snb vss  vss sg13_lv_nmos w=1.00u l=0.13u   $ mirror of xms

* read devices
xmr   rbl  rwl xr   vss sg13_lv_nmos w=1.00u l=0.13u   $ same width as xms, no extra stack loss
xmrb  rblb rwl xrb  vss sg13_lv_nmos w=1.00u l=0.13u   $ mirror of xmr

* storage capacitors
xcs   sn   vss cap_cmim w=2.6u l=2.6u                  $ 10 fF, holds dV_couple near 60 mV at 3.63 V
xcsb  snb  vss cap_cmim w=2.6u l=2.6u                  $ mirror of xcs

.ends tg_cell
