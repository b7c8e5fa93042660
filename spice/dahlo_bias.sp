* ==============================================================================
* dahlo_bias.sp    Reference mirrors, vbp trim and filter
* ==============================================================================

.subckt dahlo_bias iref trim0 trim1 trim2 vbp vbn vbs vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* The pin sits 85 mV above ngate and biases every cascode gate. The reference
* device and all its copies then hold the same drain voltage, which matters
* because an lv NMOS current rises about 13 %/V with drain voltage even at l=8u.
Xref_r      iref     ngate    vss      rppd         w=0.5u l=8u b=0           $ 4.2 kOhm, 85 mV, leaves 0.22 V on the units and 0.18 V on this cascode
Xref_cas    ngate    iref     nref     vss      sg13_lv_nmos w=104u l=2u ng=26  $ 16 times the unit W/L for a low Vgs, as the branch cascodes
Xref        nref     ngate    vss      vss      sg13_lv_nmos w=26u  l=8u ng=26  $ 26 units share 20 uA, 0.77 uA each, l=8u for matching

* ------------------------------------------------------------------------------
* Trim branches
* ------------------------------------------------------------------------------

* A bit that is off dumps its current to vdd. Its switch is then reverse
* biased and cannot leak into pdiode when hot.
Xbase       nbase_s  ngate    vss      vss      sg13_lv_nmos w=9u   l=8u ng=9   $ 9 of the 13 units at trim 4
Xbit0       nbit0_s  ngate    vss      vss      sg13_lv_nmos w=1u   l=8u ng=1   $ 1 unit
Xbit1       nbit1_s  ngate    vss      vss      sg13_lv_nmos w=2u   l=8u ng=2   $ 2 units
Xbit2       nbit2_s  ngate    vss      vss      sg13_lv_nmos w=4u   l=8u ng=4   $ 4 units
Xbase_cas   pdiode   iref     nbase_s  vss      sg13_lv_nmos w=36u  l=2u ng=9   $ cascode units as in the reference
Xbit0_cas   nbit0    iref     nbit0_s  vss      sg13_lv_nmos w=4u   l=2u ng=1   $ cascode unit
Xbit1_cas   nbit1    iref     nbit1_s  vss      sg13_lv_nmos w=8u   l=2u ng=2   $ cascode units
Xbit2_cas   nbit2    iref     nbit2_s  vss      sg13_lv_nmos w=16u  l=2u ng=4   $ cascode units
Xbit0_sw    pdiode   trim0    nbit0    vss      sg13_lv_nmos w=0.5u l=0.5u ng=1 $ scaled with the bit, 9 mV drop that the cascode absorbs
Xbit1_sw    pdiode   trim1    nbit1    vss      sg13_lv_nmos w=1u   l=0.5u ng=2 $ scaled with the bit
Xbit2_sw    pdiode   trim2    nbit2    vss      sg13_lv_nmos w=2u   l=0.5u ng=4 $ scaled with the bit
Xbit0_dump  nbit0    trim0    vdd      vdd      sg13_lv_pmos w=0.5u l=1u ng=1   $ 80 mV at 3 uA, l=1u so that it leaks under 1 nA when off
Xbit1_dump  nbit1    trim1    vdd      vdd      sg13_lv_pmos w=0.5u l=1u ng=1   $ as bit 0
Xbit2_dump  nbit2    trim2    vdd      vdd      sg13_lv_pmos w=0.5u l=1u ng=1   $ as bit 0

* ------------------------------------------------------------------------------
* PMOS diode and vbp filter
* ------------------------------------------------------------------------------

Xpdiode     pdiode   pdiode   vdd      vdd      sg13_lv_pmos w=4u   l=1u ng=1   $ the array's unit itself, 10 uA at trim 4

* A long PMOS in triode, with its well on its source to avoid body effect,
* gives 3.3 Mohm at typical and 7.6 and 2.4 Mohm at slow and fast (make
* vbp-filter), so the corner lies between 1.8 and 6.9 kHz and the diode's,
* the mirrors' and the resistor's own noise reach vbp 130 to 350 times weaker
* at 1 MHz. No DC current flows in it, so its spread moves only the corner.
Xfilter_r   vbp      vss      pdiode   pdiode   sg13_lv_pmos w=0.5u l=50u ng=1  $ 3.3 Mohm at typical, see above
Xfilter_c   vbp      vdd      cap_cmim     w=81.6u l=81.6u                      $ 10 pF to vdd

* ------------------------------------------------------------------------------
* vbn and vbs
* ------------------------------------------------------------------------------

* The diodes sit at Vds = Vgs = 0.46 V, 40 mV below the 0.5 V of the contract,
* where a unit carries 1.9 % more. One reference unit bleeds that share off
* each diode, so that a unit at 0.5 V carries 20 uA at typical.

Xfeed       nfeed_s  ngate    vss      vss      sg13_lv_nmos w=13u  l=8u ng=13  $ 13 units, 10 uA to the turnaround
Xfeed_cas   pturn    iref     nfeed_s  vss      sg13_lv_nmos w=52u  l=2u ng=13  $ cascode units
Xturn       pturn    pturn    vdd      vdd      sg13_lv_pmos w=16u  l=4u ng=2   $ 2 units of w=8u l=4u at 5 uA, long L as vbs and vbn sit 0.15 V below pturn
Xvbs_src    vbs      pturn    vdd      vdd      sg13_lv_pmos w=64u  l=4u ng=8   $ 8 units, 40 uA
Xvbs        vbs      vbs      vss      vss      sg13_lv_nmos w=4u   l=0.5u ng=2 $ 2 contract units on a node of its own, away from the tail
Xvbs_bleed  vbs      ngate    vss      vss      sg13_lv_nmos w=1u   l=8u ng=1   $ 1 unit, 1.9 % of the diode's current, see above

* ------------------------------------------------------------------------------
* Tail reference
* ------------------------------------------------------------------------------

* The tail takes 20 uA from Vgs / R, about -1000 ppm/K, and 45 uA from iref,
* +2000 ppm/K, so it follows temperature at about +1080 ppm/K. The tank's
* loss rises with temperature, and code 0 at ss, 125 C and 1.14 V needs
* about 10 % more tail than at 27 C to keep its swing at the divider. Less
* tail when cold keeps code 0's swing within 0.5 V a side. Xcopy puts the
* sense device's Vgs on the rppd and the PMOS mirror returns that current to
* the sense device.
Xsense      sense_d  sense_g  vss      vss      sg13_lv_nmos w=4u   l=2u ng=1   $ Vgs of 0.37 V at 10 uA, moderate inversion
Xsense_r    sense_g  vss      vss      rppd         w=0.5u l=80u b=0            $ 42 kOhm, 10 uA at typical
Xcopy       tail_pd  sense_d  sense_g  vss      sg13_lv_nmos w=20u  l=1u ng=4   $ low Vgs, leaves 0.16 V of Vds at slow
Xtail_pd    tail_pd  tail_pd  vdd      vdd      sg13_lv_pmos w=20u  l=2u ng=4   $ 10 uA
Xtail_pm    sense_d  tail_pd  vdd      vdd      sg13_lv_pmos w=20u  l=2u ng=4   $ 10 uA back to the sense device
Xvbn_src    vbn      tail_pd  vdd      vdd      sg13_lv_pmos w=40u  l=2u ng=8   $ 20 uA into the vbn diodes
Xvbn_iref   vbn      pturn    vdd      vdd      sg13_lv_pmos w=72u  l=4u ng=9   $ 9 turnaround units, 45 uA from iref

* Start-up. While the rppd carries no current the inverter holds start
* high and its switch pours the PMOS diode's current into the rppd. The
* inverter senses the rppd's own voltage, the sense device's Vgs, which its
* NMOS copies at the same current density, so the switch lets go once the
* loop carries current. Sensing sense_d instead left a second stable state,
* in which sense_d sat near 67 mV and the switch stayed on.
Xstart_p    start    vss      vdd      vdd      sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, about 0.2 uA
Xstart_n    start    sense_g  vss      vss      sg13_lv_nmos w=1u   l=0.5u ng=1 $ the sense device's W/L, 10 uA against the pull-up's 0.2 uA
Xstart      tail_pd  start    sense_g  vss      sg13_lv_nmos w=0.5u l=1u ng=1

Xvbn        vbn      vbn      vss      vss      sg13_lv_nmos w=4u   l=0.5u ng=2 $ 2 tail units at 32.5 uA, halves the impedance under the tail's gates
Xvbn_bleed  vbn      ngate    vss      vss      sg13_lv_nmos w=1u   l=8u ng=1   $ 1 unit, as for vbs

.ends dahlo_bias
