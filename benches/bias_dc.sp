bias_dc: dahlo_bias unit currents, trim scale and supply current
* ==============================================================================
* bias_dc.sp    Bias block unit currents, trim scale and supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

.param tc   = 1000e-6
.param trim = 4

* Vblock feeds the block's vdd pin alone, so iref and the contract units stay
* out of supply_ua.
Vsupply     vdd      0        {vdd}
Vblock      vdd      vdd_bias 0
* A B source carries the temperature law, since an I source cannot read temper.
Biref       vdd      iref     I = 20u * (1 + tc * (temper - 27))
Riref       vdd      iref     10meg

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------

Vtrim0      trim0_in 0        {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1      trim1_in 0        {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2      trim2_in 0        {vdd * floor(trim / 4)}
Rtrim0      trim0_in trim0    1k
Rtrim1      trim1_in trim1    1k
Rtrim2      trim2_in trim2    1k

* ------------------------------------------------------------------------------
* Block and contract units
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd_bias 0 dahlo_bias

Xvbp_unit   vbp_drain vbp     vdd      vdd      sg13_lv_pmos w=4u l=1u   ng=1
Xvbn_unit   vbn_drain vbn     0        0        sg13_lv_nmos w=2u l=0.5u ng=1
Xvbs_unit   vbs_drain vbs     0        0        sg13_lv_nmos w=2u l=0.5u ng=1
Vvbp_unit   vbp_drain 0       {vdd - 0.6}
Vvbn_unit   vbn_drain 0       0.5
Vvbs_unit   vbs_drain 0       0.5

* ------------------------------------------------------------------------------
* Trim sweep
* ------------------------------------------------------------------------------

.control
let vbp_code    = vector(8)
let vbn_code    = vector(8)
let vbs_code    = vector(8)
let supply_code = vector(8)
let code        = 0
while code < 8
  alterparam trim = $&code
  reset
  op
  let vbp_code[code]    = i(vvbp_unit) * 1e6
  let vbn_code[code]    = -i(vvbn_unit) * 1e6
  let vbs_code[code]    = -i(vvbs_unit) * 1e6
  let supply_code[code] = i(vblock) * 1e6
  let code              = code + 1
end

* scale relative to trim 4
let scale     = vbp_code / vbp_code[4]
let ideal     = (9 + vector(8)) / 13
let deviation = abs(scale / ideal - 1) * 100

* figures
let trim_scale_0         = scale[0]
let trim_scale_1         = scale[1]
let trim_scale_2         = scale[2]
let trim_scale_3         = scale[3]
let trim_scale_4         = scale[4]
let trim_scale_5         = scale[5]
let trim_scale_6         = scale[6]
let trim_scale_7         = scale[7]
let trim_scale_error_pct = vecmax(deviation)
let vbp_unit_ua          = vbp_code[4]
let vbp_unit_0_ua        = vbp_code[0]
let vbp_unit_7_ua        = vbp_code[7]
let vbn_unit_ua          = vbn_code[4]
let vbs_unit_ua          = vbs_code[4]
let vbn_trim_shift_pct   = (vecmax(vbn_code) - vecmin(vbn_code)) / vbn_code[4] * 100
let supply_ua            = vecmax(supply_code)

print trim_scale_0 trim_scale_1 trim_scale_2 trim_scale_3
print trim_scale_4 trim_scale_5 trim_scale_6 trim_scale_7
print trim_scale_error_pct
print vbp_unit_ua vbp_unit_0_ua vbp_unit_7_ua
print vbn_unit_ua vbs_unit_ua vbn_trim_shift_pct
print supply_ua
.endc
