* -----------------------------------------------------------------------------
* rx_bit.spice    One receive bit with its clock path
* -----------------------------------------------------------------------------

* The supply is named vpwr inside because ngspice replaces a node called vdd
* that stands past the hundredth node of an instance line by the vdd parameter.
.subckt rx_bit datapad clockpad codeeven0 codeeven1 codeeven2 codeeven3
+ codeeven4 codeeven5 codeodd0 codeodd1 codeodd2 codeodd3 codeodd4 codeodd5 t0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78
+ t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97
+ t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 q0 q1
+ q2 q3 q4 q5 q6 q7 clk250 vpwr vss

* -----------------------------------------------------------------------------
* Pads and terminations
* -----------------------------------------------------------------------------

xdatapad     datapad  vpwr vss pad_esd
xdataterm    datapad  vss     rx_term
xclockpad    clockpad vpwr vss pad_esd
xclockterm   clockpad vss     rx_term

* The slicers sit beside the data pad; about 150 um of met3 to their inputs
cw_slicer    datapad  vss 15f

* -----------------------------------------------------------------------------
* Reference ladder and tap selects
* -----------------------------------------------------------------------------

xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 vpwr vss vref_ladder
xtapmux_even tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 codeeven0 codeeven1 codeeven2 codeeven3 codeeven4
+ codeeven5 vrefeven vpwr vss vref_tapmux
xtapmux_odd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 codeodd0 codeodd1 codeodd2 codeodd3 codeodd4
+ codeodd5 vrefodd vpwr vss vref_tapmux

* -----------------------------------------------------------------------------
* Clock path and data path
* -----------------------------------------------------------------------------

xclock clockpad t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74
+ t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93
+ t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109
+ t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124
+ t125 t126 sclk sclkb vpwr vss rx_clock
xdata datapad vrefeven vrefodd sclk sclkb q0 q1 q2 q3 q4 q5 q6 q7 clk250
+ vpwr vss rx_data

* -----------------------------------------------------------------------------
* Supply decap
* -----------------------------------------------------------------------------

* 20 pF of MIM, as on the transmit side, for the clock path's switching
xdecap       vpwr vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends rx_bit
