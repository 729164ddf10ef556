* ----------------------------------------------------------------------------
* trim_mirror.sp    Filter-to-replica ratio over trim codes
* ----------------------------------------------------------------------------

* ---- Supplies -------------------------------------------------------------------
* itot comes from its own rail, so vdd carries the outputs and the select logic
vdd      vdd 0 {vdd}
vfeed    feed 0 {vdd}
iitot    feed itot 80n

* ---- Outputs held at 0.5 V, the gmc_bias tail diode's level ------------------------
vibf     ibf 0 0.5
vibr     ibr 0 0.5

* ---- Code inputs ---------------------------------------------------------------------
vtrim3   trim3 0 0
vtrim2   trim2 0 0
vtrim1   trim1 0 0
vtrim0   trim0 0 0
vcode3   code3 0 0
vcode2   code2 0 0
vcode1   code1 0 0
vcode0   code0 0 0
vtest    test_en 0 0

xtrim    itot ibf ibr trim3 trim2 trim1 trim0 code3 code2 code1 code0 test_en vdd 0 trim_mirror

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* ---- Normal mode, codes 0, 7, 8, 15 ---------------------------------------------------
foreach code 0 1 2 4 7 8 15
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level3 = bit3 * $high
  let level2 = bit2 * $high
  let level1 = bit1 * $high
  let level0 = bit0 * $high
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let ratio = i(vibf) / i(vibr)
  echo "ratio_code$code = $&ratio"
  if $code = 8
    let gain = i(vibr) / 80e-9
    echo "ibr_over_itot = $&gain"
  end
end

* ---- Output compliance at code 8 ---------------------------------------------------------
alter vtrim3 dc = $high
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vibf dc = 0.3
alter vibr dc = 0.3
op
let ibf_low = i(vibf)
let ratio_low = i(vibf) / i(vibr)
echo "ratio_code8_out0v3 = $&ratio_low"
set ibf_low = "$&ibf_low"
alter vibf dc = 0.8
alter vibr dc = 0.8
op
let ratio_high = i(vibf) / i(vibr)
let ibf_swing_pct = 100 * (i(vibf) - $ibf_low) / $ibf_low
echo "ratio_code8_out0v8 = $&ratio_high"
echo "ibf_change_0v3_to_0v8_pct = $&ibf_swing_pct"
alter vibf dc = 0.5
alter vibr dc = 0.5

* ---- Test mode, code pins at 8, trim pins at 0 ----------------------------------------------
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vcode3 dc = $high
alter vtest dc = $high
op
let ratio = i(vibf) / i(vibr)
echo "ratio_test_code8 = $&ratio"
.endc
.end
