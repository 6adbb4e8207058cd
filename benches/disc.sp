loipix discriminator delays with CSA output shapes
.include ../spice/loipix_disc.spice
.include ../spice/loipix_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include settings.spice
.param slope=40e3

* supply and bias
vdd vdd 0 {vdd}
idisc vdd ib_disc {ib_disc}
idac ib_dac 0 {ib_dac}
ith ib_th 0 {ib_th}

* held baseline at rest, and trim code 3
vbl vbl_s 0 {vbl}
rbl vbl_s inn {ref_r}
vtrim0 trim0_s 0 pwl(0 0 1n {vdd})
vtrim1 trim1_s 0 pwl(0 0 1n {vdd})
vtrim2 trim2_s 0 0
rtrim0 trim0_s trim0 {trim_r}
rtrim1 trim1_s trim1 {trim_r}
rtrim2 trim2_s trim2 {trim_r}

* CSA output, first a slow ramp that finds the threshold, then the pulse shapes over it
vout out_s 0 pwl(0 {vbl} 2u {vbl} 17u {vbl+0.030})
rout out_s inp 100k

xdisc inp inn ta tb hit ib_disc vdd 0 loipix_disc
xdac trim0 trim1 trim2 ib_dac ib_th ta tb vdd 0 loipix_dac
xnext next hit vdd 0 sg13g2_inv_1
cwire hit 0 2f

.csparam half={vdd/2} rest={vbl} slope={slope}

.control
save v(inp) v(hit)

* threshold: INP rises at 2 mV/us until HIT rises
tran 10n 17u 0 50n
meas tran level find v(inp) when v(hit)=half rise=1
let threshold_mv = (level - rest)*1000
print threshold_mv
set level = "$&level"

* A 300 e- pulse at 5 us, then 20, 70 and 230 mV over the threshold at 10, 15 and 20 us. Each
* rises in 130 ns and falls at 40 mV/us, the discharge slope of Cf.
let top_300e = $level + 0.005
let top_20mv = $level + 0.020
let top_70mv = $level + 0.070
let top_230mv = $level + 0.230
let end_300e = 5.13u + (top_300e - rest)/slope
let end_20mv = 10.13u + (top_20mv - rest)/slope
let end_70mv = 15.13u + (top_70mv - rest)/slope
let end_230mv = 20.13u + (top_230mv - rest)/slope
alter @vout[pwl] = [ 0 $&rest 5u $&rest 5.13u $&top_300e $&end_300e $&rest 10u $&rest 10.13u $&top_20mv $&end_20mv $&rest 15u $&rest 15.13u $&top_70mv $&end_70mv $&rest 20u $&rest 20.13u $&top_230mv $&end_230mv $&rest ]
tran 1n 28u 0 5n

* rising edge of the 300 e- pulse; a hit later than 9 us belongs to the next pulse
meas tran in_300e when v(inp)=$level rise=1 td=4u
meas tran hit_300e when v(hit)=$&half rise=1 td=4u
if hit_300e > 9u
  echo "error: no hit for the 300 e- pulse"
  quit 1
end
let rise_300e = (hit_300e - in_300e)*1e9
echo "delay_rise_300e_ns = $&rise_300e"

* trailing edges
meas tran in_20mv when v(inp)=$level fall=1 td=10u
meas tran hit_20mv when v(hit)=$&half fall=1 td=10u
meas tran in_70mv when v(inp)=$level fall=1 td=15u
meas tran hit_70mv when v(hit)=$&half fall=1 td=15u
meas tran in_230mv when v(inp)=$level fall=1 td=20u
meas tran hit_230mv when v(hit)=$&half fall=1 td=20u
let fall_20mv = (hit_20mv - in_20mv)*1e9
let fall_70mv = (hit_70mv - in_70mv)*1e9
let fall_230mv = (hit_230mv - in_230mv)*1e9
echo "delay_fall_20mv_ns = $&fall_20mv"
echo "delay_fall_70mv_ns = $&fall_70mv"
echo "delay_fall_230mv_ns = $&fall_230mv"
let spread = max(max(fall_20mv, fall_70mv), fall_230mv) - min(min(fall_20mv, fall_70mv), fall_230mv)
echo "delay_spread_ns = $&spread"
.endc
.end
