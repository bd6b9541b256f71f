* ----------------------------------------------------------------------------
* tg_lvlshift.sp : VDD to VWWL level shifter and WWL driver
* ----------------------------------------------------------------------------

.subckt tg_lvlshift in out vdd vwwl vss

* input inverter
xpi   inb  in   vdd  vdd  sg13_lv_pmos w=0.60u l=0.13u   $ 2x the nmos for a centred trip
xni   inb  in   vss  vss  sg13_lv_nmos w=0.30u l=0.13u   $ minimum, loads only xnr

* cross-coupled shifter
xnl   nl   in   vss  vss  sg13_hv_nmos w=4.00u l=0.45u   $ 1.08 V gate must overpower xpl at 3.63 V, sf
xnr   nr   inb  vss  vss  sg13_hv_nmos w=4.00u l=0.45u   $ mirror of xnl
xpl   nl   nr   vwwl vwwl sg13_hv_pmos w=0.30u l=0.45u   $ minimum; a wider one doubled the delay at sf
xpr   nr   nl   vwwl vwwl sg13_hv_pmos w=0.30u l=0.45u   $ mirror of xpl

* WWL inverter
xpo   out  nl   vwwl vwwl sg13_hv_pmos w=2.00u l=0.45u   $ 32 write gates and the drawn wordline, ~85 fF, 1.1 ns to 50% at ss, 85 C
xno   out  nl   vss  vss  sg13_hv_nmos w=0.60u l=0.45u   $ small load on nl, whose rise is the slow edge

.ends tg_lvlshift
