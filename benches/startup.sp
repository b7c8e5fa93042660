startup: dahlo_vco from en rising, band codes 0 and 15, both kick polarities
* ==============================================================================
* startup.sp    Start-up time from the enable edge
* ==============================================================================

.param code      = 0
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 2n
.param kick_ua   = 0.5
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The operating point has en low, with the reference branches on, so the
* biases have settled before the edge. The kick comes 0.1 ns after it.
.control
save v(outp) v(outn) v(en)
foreach band 0 15
  foreach sign 1 -1
    alterparam code = $band
    alterparam kick_sign = $sign
    reset
    tran 2p 20n
    write startup_code{$band}_kick{$sign}.raw v(outp) v(outn) v(en)
    destroy all
  end
end
.endc
