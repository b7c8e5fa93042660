* ==============================================================================
* dahlo_resistor_array.sp    Thermometer rppd ladder from vvar to vss
* ==============================================================================

.subckt dahlo_resistor_array vvar
+ therm0 therm1 therm2  therm3  therm4  therm5  therm6  therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm_b0 therm_b1 therm_b2  therm_b3  therm_b4  therm_b5  therm_b6 therm_b7
+ therm_b8 therm_b9 therm_b10 therm_b11 therm_b12 therm_b13 therm_b14 vdd vss

* The gain at code k is R(k) times the fine V-I times the varactor's slope,
* which peaks mid-band, so R(k) falls from code 0 to code 9 and rises again
* to code 15. Segments 0 to 8 close as the code rises: code k shorts those
* below k. Segments 9 to 14 open as it rises: code k shorts those from k up.
* The rising ones lie at the bottom of the ladder, where they are shorted
* while vvar is low, and every shorted node sits below 0.12 V. rppd is close
* to 258 ohm a square plus 70 ohm.um of heads, R = 258 * L / W + 70 / W.

* ------------------------------------------------------------------------------
* Base segment
* ------------------------------------------------------------------------------

Xbase       vvar      node0     vss       rppd         w=1u     l=14.975u b=0          $ 3934 ohm, R(9)

* ------------------------------------------------------------------------------
* Unit segments
* ------------------------------------------------------------------------------

Xseg0       node0     node1     vss       rppd         w=2u     l=0.64u b=0            $ 118 ohm, R(0) - R(1)
Xseg1       node1     node2     vss       rppd         w=2u     l=0.62u b=0            $ 115 ohm
Xseg2       node2     node3     vss       rppd         w=2u     l=0.61u b=0            $ 113 ohm
Xseg3       node3     node4     vss       rppd         w=1u     l=1.87u b=0            $ 553 ohm
Xseg4       node4     node5     vss       rppd         w=1u     l=1.66u b=0            $ 498 ohm
Xseg5       node5     node6     vss       rppd         w=1u     l=1.47u b=0            $ 449 ohm
Xseg6       node6     node7     vss       rppd         w=5u     l=0.50u b=0            $ 40 ohm, small steps near the slope's peak
Xseg7       node7     node8     vss       rppd         w=5u     l=0.50u b=0            $ 40 ohm
Xseg8       node8     node9     vss       rppd         w=5u     l=0.50u b=0            $ 40 ohm, R(8) - R(9)
Xseg9       node9     node10    vss       rppd         w=2u     l=0.68u b=0            $ 123 ohm, opens at code 10, R(10) - R(9)
Xseg10      node10    node11    vss       rppd         w=2u     l=0.71u b=0            $ 127 ohm
Xseg11      node11    node12    vss       rppd         w=2u     l=0.74u b=0            $ 131 ohm
Xseg12      node12    node13    vss       rppd         w=2u     l=1.13u b=0            $ 181 ohm
Xseg13      node13    node14    vss       rppd         w=2u     l=1.19u b=0            $ 188 ohm
Xseg14      node14    vss       vss       rppd         w=2u     l=1.25u b=0            $ 196 ohm, opens at code 15

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------

* The NMOS carries each gate, since every node sits near vss and the PMOS half
* is then off. 240 um gives about 2.5 ohm, so the 15 gates add 1 % to R(9),
* inside the 2 % of R(code) that this array is held to. Gates 9 to 14 take
* the complementary lines, so that their segments open as the code rises.
Xtg0_n      node0     therm0    node1     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg0_p      node0     therm_b0  node1     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg1_n      node1     therm1    node2     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg1_p      node1     therm_b1  node2     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg2_n      node2     therm2    node3     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg2_p      node2     therm_b2  node3     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg3_n      node3     therm3    node4     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg3_p      node3     therm_b3  node4     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg4_n      node4     therm4    node5     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg4_p      node4     therm_b4  node5     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg5_n      node5     therm5    node6     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg5_p      node5     therm_b5  node6     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg6_n      node6     therm6    node7     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg6_p      node6     therm_b6  node7     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg7_n      node7     therm7    node8     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg7_p      node7     therm_b7  node8     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg8_n      node8     therm8    node9     vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg8_p      node8     therm_b8  node9     vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg9_n      node9     therm_b9  node10    vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg9_p      node9     therm9    node10    vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg10_n     node10    therm_b10 node11    vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg10_p     node10    therm10   node11    vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg11_n     node11    therm_b11 node12    vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg11_p     node11    therm11   node12    vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg12_n     node12    therm_b12 node13    vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg12_p     node12    therm12   node13    vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg13_n     node13    therm_b13 node14    vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg13_p     node13    therm13   node14    vdd       sg13_lv_pmos w=4u     l=0.13u ng=1
Xtg14_n     node14    therm_b14 vss       vss       sg13_lv_nmos w=240u   l=0.13u ng=24
Xtg14_p     node14    therm14   vss       vdd       sg13_lv_pmos w=4u     l=0.13u ng=1

.ends dahlo_resistor_array
