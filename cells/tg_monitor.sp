* ----------------------------------------------------------------------------
* tg_monitor.sp : replica retention monitor with comparator
* ----------------------------------------------------------------------------

.subckt tg_monitor arm clear trip vdd vwwl vss

* ----------------------------------------------------------------------------
* Replica storage node
* ----------------------------------------------------------------------------
* The node rep carries the hold leakage of 25 storage nodes on the capacitance
* of about seven, so it reaches the trip level ahead of the worst cell.

* arm and clear wordlines
xlsa  arm      wwl_arm  vdd      vwwl vss tg_lvlshift
xlsc  clear    wwl_clr  vdd      vwwl vss tg_lvlshift

* write and clear devices
xmwa  rep      wwl_arm  wbl_rep  vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size, one of the 25 write devices
xmwc  rep      wwl_clr  vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size; an lv nmos would leak 700x more at ff, 85 C

* replica WBL
* wbl_rep rises with arm but falls after the RC delay of xrd and xcd, so
* wwl_arm is low first and rep keeps its written level, as a cell does while
* its WBL waits for the next clock edge.
xiap  arm_b    arm      vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u
xian  arm_b    arm      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
xrd   arm_b    arm_bd   vss      rhigh w=0.50u l=80u                 $ 240 kOhm, 1.8 ns of margin at ff
xcd   arm_bd   vss      cap_cmim w=3.0u l=3.0u                       $ 13 fF
xidp  arm_d    arm_bd   vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u
xidn  arm_d    arm_bd   vss      vss  sg13_lv_nmos w=0.15u l=0.13u
xnp1  nor_x    arm      vdd      vdd  sg13_lv_pmos w=0.60u l=0.13u   $ 2x for the series stack
xnp2  arm_n    arm_d    nor_x    vdd  sg13_lv_pmos w=0.60u l=0.13u   $ as xnp1
xnn1  arm_n    arm      vss      vss  sg13_lv_nmos w=0.15u l=0.13u
xnn2  arm_n    arm_d    vss      vss  sg13_lv_nmos w=0.15u l=0.13u
xibp  wbl_rep  arm_n    vdd      vdd  sg13_lv_pmos w=0.60u l=0.13u   $ charges rep through xmwa
xibn  wbl_rep  arm_n    vss      vss  sg13_lv_nmos w=0.30u l=0.13u

* write devices at hold
xmw0  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw1  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw2  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw3  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw4  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw5  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw6  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw7  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw8  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw9  rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw10 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw11 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw12 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw13 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw14 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw15 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw16 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw17 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw18 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw19 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw20 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw21 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size
xmw22 rep      vss      vss      vss  sg13_hv_nmos w=0.30u l=0.70u   $ cell size

* storage devices
xms0  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms1  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms2  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms3  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms4  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms5  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms6  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms7  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms8  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms9  vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms10 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms11 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms12 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms13 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms14 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms15 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms16 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms17 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms18 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms19 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms20 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms21 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms22 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms23 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size
xms24 vss      rep      vss      vss  sg13_lv_nmos w=1.00u l=0.13u   $ cell size

* storage capacitors
xcr0  rep      vss      cap_cmim w=2.6u l=2.6u                       $ cell size
xcr1  rep      vss      cap_cmim w=2.6u l=2.6u                       $ cell size
xcr2  rep      vss      cap_cmim w=2.6u l=2.6u                       $ cell size

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* The gate of xnr is held at the emitter-base voltage of xqr, and xni is a
* device of the same kind, so trip rises when rep falls to about 15 mV above
* that voltage (0.644 to 0.670 V over the corners at 85 C), whatever the
* threshold of the thick-oxide nmos. The diode voltage follows its current by
* the logarithm only, so VDD and the resistor corner each move the level by
* about 13 mV. The kick of rep through the gate of xni at clear drives cmp
* below ground, and the mirrored current of xnr alone recovers it.

* reference
xrb   vdd      ref      vss      rhigh w=0.50u l=200u                $ 590 kOhm, 0.6 to 1.5 uA into xqr at 85 C
xqr   vss      vss      ref      pnpMPA a=2p p=6u                    $ kit's default size, 0.63 to 0.66 V at 85 C
xnr   mir      ref      vss      vss  sg13_hv_nmos w=4.0u l=4.0u     $ W/L of xni on 4x its area, for matching

* mirror and input
xpd   mir      mir      vdd      vdd  sg13_lv_pmos w=2.0u l=2.0u     $ long gate for matching
xpo   cmp      mir      vdd      vdd  sg13_lv_pmos w=2.0u l=2.0u     $ matches xpd
xni   cmp      rep      vss      vss  sg13_hv_nmos w=2.0u l=2.0u     $ thick oxide adds no leak to rep; its gate counts in the replica load

* output buffer
xo1p  cmp_b    cmp      vdd      vdd  sg13_lv_pmos w=0.30u l=0.13u   $ small load on cmp, which I_ref alone charges
xo1n  cmp_b    cmp      vss      vss  sg13_lv_nmos w=0.15u l=0.13u   $ minimum
xo2p  trip     cmp_b    vdd      vdd  sg13_lv_pmos w=0.60u l=0.13u   $ drives the controller input and wire
xo2n  trip     cmp_b    vss      vss  sg13_lv_nmos w=0.30u l=0.13u   $ half of xo2p

.ends tg_monitor
