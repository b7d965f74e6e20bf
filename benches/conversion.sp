conversion of two calibration pixels and a 16-pixel ramp of (v_r - v_s) through one channel, after a search of the G trim code
.include $ROOT/benches/channel_logic.spice
.param vcm=1.65 dvref=0.4 iref=5u
* abstol 10 pA: at 1 pA one Monte Carlo draw (seed 29 at tt) stopped on 'Timestep too small'
* in a comparator decision just after a latch edge
.option method=trap reltol=1e-3 abstol=1e-11 vntol=1e-6 klu

* search = 1 in the trim search, 0 in the conversion at trim code code3..code0
.param search=1 code0=0 code1=0 code2=0 code3=1

* supplies and references, each on its own source so that its current can be averaged
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmo vcmo 0 {vcm}
vrefp vrefp 0 {vcm+dvref}
vrefn vrefn 0 {vcm-dvref}
iref vdd ibias {iref}

* CSA output: (v_r - v_s) = -0.30 and +0.31 V in the calibration pixels 0 and 1, then
* -0.98 + 1.96i/15 V in pixel 2 + i, each split evenly about vcm. The search converts -0.2481 and
* +0.2852 V in pixels 0 and 1 and +0.60 V in pixels 2 to 6. v_s follows in cycle 4 and the next
* v_r right after cycle 7, while the input switches are open.
vin vin 0 pwl(
+ 0n {1.5+search*0.02595} 490n {1.5+search*0.02595} 500n {1.8-search*0.02595} 998n {1.8-search*0.02595}
+ 1008n {1.805-search*0.0124} 1490n {1.805-search*0.0124} 1500n {1.495+search*0.0124} 1998n {1.495+search*0.0124}
+ 2008n {1.16+search*0.79} 2490n {1.16+search*0.79} 2500n {2.14-search*0.79} 2998n {2.14-search*0.79}
+ 3008n {1.22533+search*0.72467} 3490n {1.22533+search*0.72467} 3500n {2.07467-search*0.72467} 3998n {2.07467-search*0.72467}
+ 4008n {1.29067+search*0.65933} 4490n {1.29067+search*0.65933} 4500n {2.00933-search*0.65933} 4998n {2.00933-search*0.65933}
+ 5008n {1.356+search*0.594} 5490n {1.356+search*0.594} 5500n {1.944-search*0.594} 5998n {1.944-search*0.594}
+ 6008n {1.42133+search*0.52867} 6490n {1.42133+search*0.52867} 6500n {1.87867-search*0.52867}
+ 6998n {1.87867-search*0.52867} 7008n 1.48667 7490n 1.48667
+ 7500n 1.81333 7998n 1.81333 8008n 1.552 8490n 1.552 8500n 1.748 8998n 1.748
+ 9008n 1.61733 9490n 1.61733 9500n 1.68267 9998n 1.68267 10008n 1.68267 10490n 1.68267
+ 10500n 1.61733 10998n 1.61733 11008n 1.748 11490n 1.748 11500n 1.552 11998n 1.552
+ 12008n 1.81333 12490n 1.81333 12500n 1.48667 12998n 1.48667 13008n 1.87867 13490n 1.87867
+ 13500n 1.42133 13998n 1.42133 14008n 1.944 14490n 1.944 14500n 1.356 14998n 1.356
+ 15008n 2.00933 15490n 2.00933 15500n 1.29067 15998n 1.29067 16008n 2.07467 16490n 2.07467
+ 16500n 1.22533 16998n 1.22533 17008n 2.14 17490n 2.14 17500n 1.16)

* Clock phases of 125 ns. Phase 1 runs from 2.5 to 60.5 ns, its early version falls 1 ns before;
* phase 2 runs from 65 to 122.5 ns, its early version falls 1 ns before. Phase 1 and rst start
* high so that every capacitor node has a DC path in the operating point.
vphi1e phi1e 0 pulse({vdd} 0 59.5n 0.5n 0.5n 67n 125n)
vphi1d phi1d 0 pulse({vdd} 0 60.5n 0.5n 0.5n 66n 125n)
vphi2e phi2e 0 pulse(0 {vdd} 64.5n 0.5n 0.5n 56.5n 125n)
vphi2d phi2d 0 pulse(0 {vdd} 64.5n 0.5n 0.5n 57.5n 125n)

* comparators latch right after phase 2, and the flops take the decision 11.5 ns later; from
* pixel 2 of the trim search the flops are not clocked, so every cycle applies the preset code
vlatch latch 0 pulse(0 {vdd} 123.5n 0.5n 0.5n 40n 125n)
vclock clock 0 pulse(0 {vdd} 135n 0.5n 0.5n 20n 125n)
bcapture capture 0 v = v(clock) * (1 - {search} * u(time - 1.999u))

* pixel timing: rst in the first phase of cycle 0, INV in cycles 4 to 7, and hold from the
* start of cycle 7 until integration has ended, before the latch edge. hold also starts closed
* until 60 ns, so that the hold capacitors have a DC path in the operating point.
vrst rst 0 pulse({vdd} 0 59.5n 0.5n 0.5n 942n 1u)
vinv inv 0 pulse(0 {vdd} 499.5n 0.5n 0.5n 499.5n 1u)
vhold hold 0 pwl(0 {vdd} 59.5n {vdd} 60n 0 875.5n 0 876n {vdd} 997.5n {vdd} 998n 0 1875.5n 0
+ 1876n {vdd} 1997.5n {vdd} 1998n 0) r=998n

* G trim code. The search sets codes 0, 0, 0, 1, 2, 4 and 8 in pixels 0 to 6, each change early
* in the pixel while rst and phase 1 hold the top plates at vcm. The conversion holds code3..code0.
vtrim0 trim0 0 pwl(0 {vdd*(1-search)*code0} 3010n {vdd*(1-search)*code0}
+ 3012n {vdd*(search+(1-search)*code0)} 4010n {vdd*(search+(1-search)*code0)} 4012n {vdd*(1-search)*code0})
vtrim1 trim1 0 pwl(0 {vdd*(1-search)*code1} 4010n {vdd*(1-search)*code1}
+ 4012n {vdd*(search+(1-search)*code1)} 5010n {vdd*(search+(1-search)*code1)} 5012n {vdd*(1-search)*code1})
vtrim2 trim2 0 pwl(0 {vdd*(1-search)*code2} 5010n {vdd*(1-search)*code2}
+ 5012n {vdd*(search+(1-search)*code2)} 6010n {vdd*(search+(1-search)*code2)} 6012n {vdd*(1-search)*code2})
vtrim3 trim3 0 pwl(0 {vdd*(1-search)*code3} 6010n {vdd*(1-search)*code3}
+ 6012n {vdd*(search+(1-search)*code3)} 7010n {vdd*(search+(1-search)*code3)} 7012n {vdd*(1-search)*code3})

xdut vdd vss vin vcm vcmo vrefp vrefn ibias phi1e phi2e phia phib rst hold latch dac_hg dac_lg
+ cmp_hg cmp_lg vo_hg vo_lg trim0 trim1 trim2 trim3 channel
xlogic rst inv phi1d phi2d capture cmp_hg cmp_lg phia phib dac_hg dac_lg code_hg code_lg
+ dr_hg0 dr_hg1 dr_hg2 ds_hg0 ds_hg1 ds_hg2 dr_lg0 dr_lg1 dr_lg2 ds_lg0 ds_lg1 ds_lg2 sat_hg
+ channel_logic

.control
let search_pixels = 7
let pixels = 18
echo "# data of benches/conversion.sp" > conversion.dat

* Trim search. Pixels 0 and 1 convert freely at code 0 and give G as the calibration fits it,
* against LG through the DAC step. Pixels 2 to 6 hold the decisions and give the weight of each
* bit from the HG residue it adds to pixel 2's. The code whose G lies nearest 2 is kept for the
* conversion. menos.calibration makes the same choice from the data and checks the steps of the
* bank.
let best = 8
if search_pixels > 0
  let stop = search_pixels*1u
  tran 0.1n $&stop 0 1.25n
  meas tran vdd_now find v(vdd) at=1u
  let bit = 0.5*vdd_now
  let gain_lg = 0.5
  let weights = vector(4)
  let usable = 1
  let pixel = 0
  while pixel < search_pixels
    let start = pixel*1u
    let at_r = start + 59n
    let at_s = start + 997n
    let at_end = start + 999n
    meas tran vin_r find v(vin) at=$&at_r
    meas tran vin_s find v(vin) at=$&at_s
    meas tran res_hg find v(vo_hg) at=$&at_end
    meas tran res_lg find v(vo_lg) at=$&at_end
    meas tran cm_end find v(vcm) at=$&at_end
    let x = vin_r - vin_s
    let hg_v = res_hg - cm_end
    let lg_v = res_lg - cm_end
    let r_mv = (vin_r - cm_end)*1000
    let s_mv = (vin_s - cm_end)*1000
    let hg_mv = hg_v*1000
    let lg_mv = lg_v*1000
    meas tran q_dr_hg0 find v(dr_hg0) at=$&at_end
    meas tran q_dr_hg1 find v(dr_hg1) at=$&at_end
    meas tran q_dr_hg2 find v(dr_hg2) at=$&at_end
    meas tran q_ds_hg0 find v(ds_hg0) at=$&at_end
    meas tran q_ds_hg1 find v(ds_hg1) at=$&at_end
    meas tran q_ds_hg2 find v(ds_hg2) at=$&at_end
    meas tran q_dr_lg0 find v(dr_lg0) at=$&at_end
    meas tran q_dr_lg1 find v(dr_lg1) at=$&at_end
    meas tran q_dr_lg2 find v(dr_lg2) at=$&at_end
    meas tran q_ds_lg0 find v(ds_lg0) at=$&at_end
    meas tran q_ds_lg1 find v(ds_lg1) at=$&at_end
    meas tran q_ds_lg2 find v(ds_lg2) at=$&at_end
    meas tran q_sat find v(sat_hg) at=$&at_end
    let dr_hg = (q_dr_hg0 gt bit) + 2*(q_dr_hg1 gt bit) + 4*(q_dr_hg2 gt bit)
    let ds_hg = (q_ds_hg0 gt bit) + 2*(q_ds_hg1 gt bit) + 4*(q_ds_hg2 gt bit)
    let dr_lg = (q_dr_lg0 gt bit) + 2*(q_dr_lg1 gt bit) + 4*(q_dr_lg2 gt bit)
    let ds_lg = (q_ds_lg0 gt bit) + 2*(q_ds_lg1 gt bit) + 4*(q_ds_lg2 gt bit)
    let sat = q_sat gt bit
    let code = 0
    if pixel > 2
      let code = 2^(pixel - 3)
    end
    echo "search $&pixel $&code $&r_mv $&s_mv $&hg_mv $&lg_mv $&dr_hg $&ds_hg $&dr_lg $&ds_lg $&sat" >> conversion.dat
    if pixel = 0
      let span_first = gain_lg*4*x
      let hg_first = hg_v
      let lg_first = lg_v
      let d_hg_first = dr_hg + ds_hg
      let d_lg_first = dr_lg + ds_lg
    end
    if pixel = 1
      let span = gain_lg*4*x - span_first
      let d_hg = dr_hg + ds_hg - d_hg_first
      let d_lg = dr_lg + ds_lg - d_lg_first
      if d_hg = 0
        let usable = 0
      end
      if d_lg = 0
        let usable = 0
      end
      if span = 0
        let usable = 0
      end
      if usable
        let dac_step = (span - (lg_v - lg_first)) / d_lg
        let g_zero = (hg_v - hg_first + dac_step*d_hg) / span
      end
    end
    if pixel = 2
      let x_held = x
      let hg_held = hg_v
    end
    if pixel > 2
      if usable
        let weights[pixel - 3] = (hg_v - hg_held + g_zero*gain_lg*4*x_held)/(gain_lg*4*x) - g_zero
      end
    end
    let pixel = pixel + 1
  end
  if usable
    let best_error = 1e9
    let candidate = 0
    while candidate < 16
      let b3 = floor(candidate/8)
      let b2 = floor(candidate/4) - 2*b3
      let b1 = floor(candidate/2) - 2*floor(candidate/4)
      let b0 = candidate - 2*floor(candidate/2)
      let g_code = g_zero + b0*weights[0] + b1*weights[1] + b2*weights[2] + b3*weights[3]
      if abs(g_code - 2) < best_error
        let best = candidate
        let best_error = abs(g_code - 2)
      end
      let candidate = candidate + 1
    end
  end
end
echo "trim $&best" >> conversion.dat
let k3 = floor(best/8)
let k2 = floor(best/4) - 2*k3
let k1 = floor(best/2) - 2*floor(best/4)
let k0 = best - 2*floor(best/2)
alterparam search = 0
alterparam code0 = $&k0
alterparam code1 = $&k1
alterparam code2 = $&k2
alterparam code3 = $&k3
reset

* conversion at the chosen code
let stop = pixels*1u
tran 0.1n $&stop 0 1.25n

* average current from every source the channel draws on, over all pixels
meas tran avg_vdd avg i(vdd) from=0 to=$&stop
meas tran avg_vcm avg i(vcm) from=0 to=$&stop
meas tran avg_vcmo avg i(vcmo) from=0 to=$&stop
meas tran avg_vrefp avg i(vrefp) from=0 to=$&stop
meas tran avg_vrefn avg i(vrefn) from=0 to=$&stop
echo "supply $&avg_vdd $&avg_vcm $&avg_vcmo $&avg_vrefp $&avg_vrefn" >> conversion.dat

* per pixel: v_r and v_s as sampled, residues, counts and the HG flag (read before the next
* rst), and the code applied in each cycle; voltages in mV from vcm
meas tran vdd_now find v(vdd) at=1u
let bit = 0.5*vdd_now
let pixel = 0
while pixel < pixels
  let start = pixel*1u
  let at_r = start + 59n
  let at_s = start + 997n
  let at_end = start + 999n
  meas tran vin_r find v(vin) at=$&at_r
  meas tran vin_s find v(vin) at=$&at_s
  meas tran res_hg find v(vo_hg) at=$&at_end
  meas tran res_lg find v(vo_lg) at=$&at_end
  meas tran cm_end find v(vcm) at=$&at_end
  let r_mv = (vin_r - cm_end)*1000
  let s_mv = (vin_s - cm_end)*1000
  let hg_mv = (res_hg - cm_end)*1000
  let lg_mv = (res_lg - cm_end)*1000
  meas tran q_dr_hg0 find v(dr_hg0) at=$&at_end
  meas tran q_dr_hg1 find v(dr_hg1) at=$&at_end
  meas tran q_dr_hg2 find v(dr_hg2) at=$&at_end
  meas tran q_ds_hg0 find v(ds_hg0) at=$&at_end
  meas tran q_ds_hg1 find v(ds_hg1) at=$&at_end
  meas tran q_ds_hg2 find v(ds_hg2) at=$&at_end
  meas tran q_dr_lg0 find v(dr_lg0) at=$&at_end
  meas tran q_dr_lg1 find v(dr_lg1) at=$&at_end
  meas tran q_dr_lg2 find v(dr_lg2) at=$&at_end
  meas tran q_ds_lg0 find v(ds_lg0) at=$&at_end
  meas tran q_ds_lg1 find v(ds_lg1) at=$&at_end
  meas tran q_ds_lg2 find v(ds_lg2) at=$&at_end
  meas tran q_sat find v(sat_hg) at=$&at_end
  let dr_hg = (q_dr_hg0 gt bit) + 2*(q_dr_hg1 gt bit) + 4*(q_dr_hg2 gt bit)
  let ds_hg = (q_ds_hg0 gt bit) + 2*(q_ds_hg1 gt bit) + 4*(q_ds_hg2 gt bit)
  let dr_lg = (q_dr_lg0 gt bit) + 2*(q_dr_lg1 gt bit) + 4*(q_dr_lg2 gt bit)
  let ds_lg = (q_ds_lg0 gt bit) + 2*(q_ds_lg1 gt bit) + 4*(q_ds_lg2 gt bit)
  let sat = q_sat gt bit
  echo "pixel $&pixel $&r_mv $&s_mv $&hg_mv $&lg_mv $&dr_hg $&ds_hg $&dr_lg $&ds_lg $&sat" >> conversion.dat
  let cycle = 0
  while cycle < 8
    let at_code = start + cycle*125n + 60n
    meas tran q_code_hg find v(code_hg) at=$&at_code
    meas tran q_code_lg find v(code_lg) at=$&at_code
    let applied_hg = q_code_hg gt bit
    let applied_lg = q_code_lg gt bit
    echo "code $&pixel $&cycle $&applied_hg $&applied_lg" >> conversion.dat
    let cycle = cycle + 1
  end
  let pixel = pixel + 1
end
.endc
.end
