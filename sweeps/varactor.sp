varactor: oscillation frequency against an ideal varactor bias
* ==============================================================================
* varactor.sp    Frequency and swing against a forced vvar
* ==============================================================================

* vvar is forced by a source, so the tank sees the varactors' large-signal
* capacitance at the real swing. The post script turns f into capacitance.
.param vvar_v = 0.3

Vsupply     vdd        0          {vdd}
Biref       vdd        iref       I = 20u
Riref       vdd        iref       10meg
Xbias       iref 0 0 vdd vbp vbn vbs vdd 0 dahlo_bias
Vvvar       vvar       0          {vvar_v}
Xoscillator tankp tankn vvar vbn vdd
+           vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+           dahlo_oscillator
Xcoil       tankp tankn vdd 0 dahlo_coil
Cwire_p     tankp      0          15f
Cwire_n     tankn      0          15f
Xfollow     tankp tankn outp outn vbs vdd vdd 0 dahlo_buffer
Rout_p      outp       0          20k
Rout_n      outn       0          20k
Ikick       tankp      tankn      PWL(0 0 100p 0 110p 1u 200p 1u 210p 0)

.include $ROOT/spice/dahlo_oscillator.sp
.include $ROOT/spice/dahlo_coil.sp

.control
save v(tankp) v(tankn)
foreach bias 0.06 0.10 0.15 0.20 0.30 0.40 0.50 0.60 0.70
  alterparam vvar_v = $bias
  reset
  tran 2p 25n
  write varactor_{$bias}.raw v(tankp) v(tankn)
  destroy all
end
.endc
