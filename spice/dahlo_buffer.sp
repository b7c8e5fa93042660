* ==============================================================================
* dahlo_buffer.sp    Source followers from the tank to the divider
* ==============================================================================

.subckt dahlo_buffer inp inn outp outn vbs en vdd vss

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------

* Gate load on the tank 30 fF a side, mostly gate-drain overlap, since the
* source follows the gate. The body sits on vss and holds the gain near 0.8.
Xfollow_p   vdd      inp      followp  vss      sg13_lv_nmos w=48u  l=0.13u ng=16 $ output at 0.53 V typical, 0.41 V slow
Xfollow_n   vdd      inn      follown  vss      sg13_lv_nmos w=48u  l=0.13u ng=16 $ as the p side

* ------------------------------------------------------------------------------
* Enable switches and sinks
* ------------------------------------------------------------------------------

* The switches sit above the sinks rather than on their gates. Switching the
* gates would take 0.6 pC from vbs at each enable (1.3 pF at 0.46 V), which the
* bias block's 40 uA needs at least 15 ns to restore.
Xenable_p   followp  en       sinkp    vss      sg13_lv_nmos w=20u  l=0.13u ng=8  $ a cascode at 0.17 V drop, keeps the sink's drain off the output
Xenable_n   follown  en       sinkn    vss      sg13_lv_nmos w=20u  l=0.13u ng=8  $ as the p side
Xsink_p     sinkp    vbs      vss      vss      sg13_lv_nmos w=140u l=0.5u  ng=70 $ 70 contract units, 1.34 mA at the 0.36 V left by the cascode
Xsink_n     sinkn    vbs      vss      vss      sg13_lv_nmos w=140u l=0.5u  ng=70 $ as the p side

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------

* Bottom plate on the follower, where its substrate parasitic loads the driven
* side and not the divider's gate.
Xcouple_p   outp     followp  cap_cmim     w=16.3u l=16.3u                          $ 400 fF
Xcouple_n   outn     follown  cap_cmim     w=16.3u l=16.3u                          $ 400 fF

.ends dahlo_buffer
