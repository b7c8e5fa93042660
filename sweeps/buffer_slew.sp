buffer_slew: dahlo_buffer amplitude, gain, falling slew and current into the divider
* ==============================================================================
* buffer_slew.sp    Buffer amplitude, slew and current into the divider
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

.param enable = 1

* Vbuffer feeds the buffer's vdd pin alone, so the bias current, the drive and
* the divider stay out of supply_current_ma.
Vsupply     vdd      0          {vdd}
Vbuffer     vdd      vdd_buffer 0
Vdivider    vdd_div  0          {vdd}

* ------------------------------------------------------------------------------
* Tank drive, bias and enable
* ------------------------------------------------------------------------------

Vtank_p     inp      0          sin({vdd} 0.35 5.6g 0 0 0)
Vtank_n     inn      0          sin({vdd} 0.35 5.6g 0 0 180)

Ibias       vdd      vbs        20u
Xbias_unit  vbs      vbs        0        0        sg13_lv_nmos w=2u l=0.5u ng=1

Venable     enable_in 0         {vdd * enable}
Renable     enable_in en        1k

* ------------------------------------------------------------------------------
* Buffer and divider load
* ------------------------------------------------------------------------------

Xbuffer     inp inn outp outn vbs en vdd_buffer 0 dahlo_buffer
Xdivider    outp outn vdd_div 0 divider_load

.include $ROOT/benches/divider_load.sp

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------

.control
tran 2p 5n 0 2p
linearize

* Slice by index rather than with meas, whose lines would read as figures. On
* the 2 ps grid, points 1250 to 2499 are the last 14 periods of 5.6 GHz.
let input          = v(inp) - v(inn)
let output         = v(outp) - v(outn)
let output_slope   = deriv(output)
let outp_slope     = deriv(v(outp))
let input_window   = input[1250,2499]
let output_window  = output[1250,2499]
let output_slopes  = output_slope[1250,2499]
let outp_slopes    = outp_slope[1250,2499]
let supply_window  = i(vbuffer)[1250,2499]

* figures
let input_amplitude_mv     = (vecmax(input_window) - vecmin(input_window)) / 2 * 1000
let amplitude_mv           = (vecmax(output_window) - vecmin(output_window)) / 2 * 1000
let gain                   = amplitude_mv / input_amplitude_mv
let falling_slew_v_ns      = -vecmin(output_slopes) / 1e9
let falling_slew_outp_v_ns = -vecmin(outp_slopes) / 1e9
let supply_current_ma      = mean(supply_window) * 1000
let side_current_ma        = supply_current_ma / 2

print input_amplitude_mv amplitude_mv gain
print falling_slew_v_ns falling_slew_outp_v_ns
print supply_current_ma side_current_ma

* disabled current
alterparam enable = 0
reset
op
let disabled_current_ua = i(vbuffer) * 1e6
print disabled_current_ua
.endc
