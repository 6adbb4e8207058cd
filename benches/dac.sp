loipix trim DAC: current into TA at every trim code, TA and TB held at the load level
.include ../spice/loipix_dac.spice
.include settings.spice

.param code=0 level=0.45

* supply and bias
vsupply vdd 0 {vdd}
ibias ib_dac 0 {ib_dac}
ithreshold ib_th 0 {ib_th}

* trim bits through 10 kOhm, code set by alterparam
vtrim0 trim0_s 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2_s 0 {vdd*floor(code/4)}
rtrim0 trim0_s trim0 {trim_r}
rtrim1 trim1_s trim1 {trim_r}
rtrim2 trim2_s trim2 {trim_r}

* load nodes
vta ta 0 {level}
vtb tb 0 {level}

xdac trim0 trim1 trim2 ib_dac ib_th ta tb vdd 0 loipix_dac

.control
* Every op starts a new plot, so the steps are kept in shell variables.
set steps = ( )
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  op
  let ta_na = i(vta)*1e9
  let tb_na = i(vtb)*1e9
  echo "ta_code{$code}_na = $&ta_na"
  echo "tb_code{$code}_na = $&tb_na"
  if $code > 0
    let step = ta_na - $previous
    set steps = ( $steps "$&step" )
  else
    set first = "$&ta_na"
  end
  set previous = "$&ta_na"
end

let unit_na = ($previous - $first)/7
echo "unit_na = $&unit_na"
let dnl_lsb = 0
foreach step $steps
  let deviation = abs($step - unit_na)/unit_na
  if deviation > dnl_lsb
    let dnl_lsb = deviation
  end
end
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
