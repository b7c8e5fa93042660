pushing: dahlo_vco supply pushing at band codes 0 and 15, trim 4, fine input 0.6 V
* ==============================================================================
* pushing.sp    Static and small-signal supply pushing
* ==============================================================================

.param code      = 0
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0.5
.param kick_sign = {sgn(agauss(0, 1, 1))}

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The deck sets vdd itself, whatever the corner's, and 1.20 V comes last so
* that the fine input's steps and the .ac run have it. Only Vsupply carries
* the .ac signal: the drivers, iref and the fine input stay still, as if their
* own supplies were quiet.
.control
save v(outp) v(outn) v(vdd) v(xvco.vvar)
foreach band 0 15
  alterparam code = $band

  * supply
  foreach supply 1.14 1.26 1.20
    alterparam vdd = $supply
    reset
    tran 2p 25n
    write pushing_code{$band}_vdd{$supply}.raw v(outp) v(outn) v(xvco.vvar)
    destroy all
  end

  * fine input
  foreach fine 0.5 0.7
    alterparam vfine_v = $fine
    reset
    tran 2p 25n
    write pushing_code{$band}_fine{$fine}.raw v(outp) v(outn) v(xvco.vvar)
    destroy all
  end
  alterparam vfine_v = 0.6

  * small signal at the operating point
  reset
  alter vsupply acmag = 1
  ac dec 20 1k 100meg
  write pushing_ac_code{$band}.raw v(vdd) v(xvco.vvar)
  destroy all
  alter vsupply acmag = 0
end
.endc
