ramp slope trim search

* supplies and reference
vdda vdda 0 {vdd}
.include benches/rs_bench.spice
xreference vdda iref rs_bench_reference

* controls through kit buffers on vdda
vpd pdsource 0 0
rpd pdsource pdin 1k
xpdbuf pd pdin vdda 0 sg13g2_buf_1
vrst rstsource 0 pulse({vdd} 0 0.5u 0.5n 0.5n 40u 80u)
rrst rstsource rstin 1k
xrstbuf rst rstin vdda 0 sg13g2_buf_1

* trim pins, set by the search
.param level0=0 level1=0 level2=0 level3=0
vtrim0 trimsource0 0 {level0}
vtrim1 trimsource1 0 {level1}
vtrim2 trimsource2 0 {level2}
vtrim3 trimsource3 0 {level3}
rtrim0 trimsource0 trim0 10k
rtrim1 trimsource1 trim1 10k
rtrim2 trimsource2 trim2 10k
rtrim3 trimsource3 trim3 10k

* blocks
xbias vdda 0 iref pd vbp vbpc vbc rs_bias
xramp vdda 0 vbp vbpc rst trim0 trim1 trim2 trim3 ramp rs_ramp

* channel comparator, held above full scale
vhold holdlevel 0 0.6
rhold holdlevel hold0 10k
xchannel vdda 0 vbc ramp hold0 preout0 rs_preamp
xchannelstage vdda 0 vbc pd preout0 cmp0 rs_stage2

* 15 load comparators on their own bias, held above full scale
xreferenceload vdda irefload rs_bench_reference
xbiasload vdda 0 irefload pd vbpload vbpcload vbcload rs_bias
vload loadlevel 0 0.6
rload1 loadlevel hold1 10k
xload1 vdda 0 vbcload ramp hold1 preout1 rs_preamp
xloadstage1 vdda 0 vbcload pd preout1 cmp1 rs_stage2
rload2 loadlevel hold2 10k
xload2 vdda 0 vbcload ramp hold2 preout2 rs_preamp
xloadstage2 vdda 0 vbcload pd preout2 cmp2 rs_stage2
rload3 loadlevel hold3 10k
xload3 vdda 0 vbcload ramp hold3 preout3 rs_preamp
xloadstage3 vdda 0 vbcload pd preout3 cmp3 rs_stage2
rload4 loadlevel hold4 10k
xload4 vdda 0 vbcload ramp hold4 preout4 rs_preamp
xloadstage4 vdda 0 vbcload pd preout4 cmp4 rs_stage2
rload5 loadlevel hold5 10k
xload5 vdda 0 vbcload ramp hold5 preout5 rs_preamp
xloadstage5 vdda 0 vbcload pd preout5 cmp5 rs_stage2
rload6 loadlevel hold6 10k
xload6 vdda 0 vbcload ramp hold6 preout6 rs_preamp
xloadstage6 vdda 0 vbcload pd preout6 cmp6 rs_stage2
rload7 loadlevel hold7 10k
xload7 vdda 0 vbcload ramp hold7 preout7 rs_preamp
xloadstage7 vdda 0 vbcload pd preout7 cmp7 rs_stage2
rload8 loadlevel hold8 10k
xload8 vdda 0 vbcload ramp hold8 preout8 rs_preamp
xloadstage8 vdda 0 vbcload pd preout8 cmp8 rs_stage2
rload9 loadlevel hold9 10k
xload9 vdda 0 vbcload ramp hold9 preout9 rs_preamp
xloadstage9 vdda 0 vbcload pd preout9 cmp9 rs_stage2
rload10 loadlevel hold10 10k
xload10 vdda 0 vbcload ramp hold10 preout10 rs_preamp
xloadstage10 vdda 0 vbcload pd preout10 cmp10 rs_stage2
rload11 loadlevel hold11 10k
xload11 vdda 0 vbcload ramp hold11 preout11 rs_preamp
xloadstage11 vdda 0 vbcload pd preout11 cmp11 rs_stage2
rload12 loadlevel hold12 10k
xload12 vdda 0 vbcload ramp hold12 preout12 rs_preamp
xloadstage12 vdda 0 vbcload pd preout12 cmp12 rs_stage2
rload13 loadlevel hold13 10k
xload13 vdda 0 vbcload ramp hold13 preout13 rs_preamp
xloadstage13 vdda 0 vbcload pd preout13 cmp13 rs_stage2
rload14 loadlevel hold14 10k
xload14 vdda 0 vbcload ramp hold14 preout14 rs_preamp
xloadstage14 vdda 0 vbcload pd preout14 cmp14 rs_stage2
rload15 loadlevel hold15 10k
xload15 vdda 0 vbcload ramp hold15 preout15 rs_preamp
xloadstage15 vdda 0 vbcload pd preout15 cmp15 rs_stage2

.options method=gear reltol=1e-4
.save v(ramp) v(rst) v(vdda)

.control
set nominal = 24.414e3
op
set supplyvalue = $&v(vdda)
set bestvalue = 1
set bestcode = 0
set firstslope = 0
set lastslope = 0
set slope1000 = 0
set codes_run = ""

* Short ramps, 2.5 us from the second count. The ends and code 1000 come first,
* then the search starts at the code that a straight line through them gives and
* walks toward the nominal slope while each step's error falls below the last,
* since the slope rises with the code. The best of every code run is kept.
set step = 0
set code = 0
set walking = 0
while $step ge 0
  let c = $code
  let bit0 = c - 2*floor(c/2)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit3 = floor(c/8)
  let l0 = bit0*$supplyvalue
  let l1 = bit1*$supplyvalue
  let l2 = bit2*$supplyvalue
  let l3 = bit3*$supplyvalue
  alterparam level0 = $&l0
  alterparam level1 = $&l1
  alterparam level2 = $&l2
  alterparam level3 = $&l3
  reset
  tran 4n 3.1u
  let half = $supplyvalue/2
  meas tran start when v(rst)=$&half fall=1
  let from = start + 16n
  let to = start + 2.516u
  set fromvalue = $&from
  set tovalue = $&to
  linearize v(ramp)
  let inside = (time ge $fromvalue) and (time le $tovalue)
  let count = mean(inside)*length(inside)
  let mt = mean(inside*time)*length(time)/count
  let q = inside*(time - mt)
  let slope = mean(q*v(ramp))/mean(q*q)
  let error = abs(slope/$nominal - 1)
  set codes_run = "$codes_run $code"
  let improved = error lt $bestvalue
  if improved
    set bestvalue = $&error
    set bestcode = $code
  end

  * next code
  if $step eq 0
    set firstslope = $&slope
    set code = 8
  end
  if $step eq 1
    set slope1000 = $&slope
    set code = 15
  end
  if $step eq 2
    set lastslope = $&slope
    let estimate = 8 + ($nominal - $slope1000)*15/($lastslope - $firstslope)
    let estimate = floor(estimate + 0.5)
    let estimate = (estimate lt 0)*0 + (estimate gt 15)*15 + (estimate ge 0)*(estimate le 15)*estimate
    set code = $&estimate
  end
  if $step eq 3
    let direction = 2*(slope lt $nominal) - 1
    set direction = $&direction
    set walking = 1
  end
  if $step ge 4
    if error lt $lastvalue
      set walking = 1
    else
      set walking = 0
    end
  end
  if $step ge 3
    set lastvalue = $&error
    let next = $code + $direction
    if (next lt 0) or (next gt 15)
      set walking = 0
    end
    if $walking eq 1
      set code = $&next
    else
      set step = -2
    end
  end
  let s = $step + 1
  set step = $&s
end
echo "trim: codes searched:$codes_run"

* full counting window at the chosen code
set code = $bestcode
let c = $code
let l0 = (c - 2*floor(c/2))*$supplyvalue
let l1 = (floor(c/2) - 2*floor(c/4))*$supplyvalue
let l2 = (floor(c/4) - 2*floor(c/8))*$supplyvalue
let l3 = floor(c/8)*$supplyvalue
alterparam level0 = $&l0
alterparam level1 = $&l1
alterparam level2 = $&l2
alterparam level3 = $&l3
reset
tran 4n 17.2u
let half = $supplyvalue/2
meas tran start when v(rst)=$&half fall=1
let to = start + 16.384u
set startvalue = $&start
set tovalue = $&to
linearize v(ramp)
let inside = (time ge $startvalue) and (time le $tovalue)
let count = mean(inside)*length(inside)
let mt = mean(inside*time)*length(time)/count
let q = inside*(time - mt)
let slope = mean(q*v(ramp))/mean(q*q)
set fullbest = $&slope

let trim_code = $bestcode
let gain_err_pct = 100*($fullbest/$nominal - 1)
let gain_err_1000_pct = 100*($slope1000/$nominal - 1)
let slope_1000_mv_us = 1e-3*$slope1000
let trim_step_pct = 100*($lastslope - $firstslope)/(15*$slope1000)

* range left past the nominal slope at either end code
let trim_range_up_pct = 100*($lastslope/$nominal - 1)
let trim_range_down_pct = 100*(1 - $firstslope/$nominal)
print trim_code gain_err_pct gain_err_1000_pct slope_1000_mv_us trim_step_pct
print trim_range_up_pct trim_range_down_pct
.endc
.end
