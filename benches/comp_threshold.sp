comp_threshold: both comparator thresholds from a staircase of the differential input

* timing and staircase
.param vdd=1.2
.param period=406.9n first=0.5u
.param steps=40 step=4m start_high=45m start_low=-205m
.param trial_high=0 trial_low=0
.csparam period_cs={period}
.csparam first_cs={first}
.csparam vdd_cs={vdd}

* A 1 TOhm path from every node to ground. Without it one mismatch sample at tt stopped
* with 'timestep too small' on a strobe edge.
.option rshunt=1e12

* supply and references through the chip reference's output network
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vdd/2 + 0.25}
Rrefp vrefp_src vrefp 100
Crefp vrefp 0 10p
Vrefn vrefn_src 0 {vdd/2 - 0.25}
Rrefn vrefn_src vrefn 100
Crefn vrefn 0 10p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* strobe from the clock generator, low for 7 ns at the end of each phase
Vstb stb_src 0 PULSE({vdd} 0 {first} 0.5n 0.5n 7n {period})
Rstb stb_src stb 200

* Staircase as a ramp minus a sawtooth, so each step lands halfway between two strobes.
Vramp ramp 0 PWL(0 0 {first - period/2} 0 {first - period/2 + steps*period} {steps*step})
Vsaw ramp stair PULSE(0 {step} {first - period/2} {period - 1n} 1n 0 {period})

* Each offset source also carries a trial step before the second strobe, used by the delay run.
Vhigh diff_high stair PULSE({start_high} {start_high + trial_high} {first + period/2} 1n 1n 1 2)
Vlow diff_low stair PULSE({start_low} {start_low + trial_low} {first + period/2} 1n 1n 1 2)

* OTA outputs: differential about VCM, output resistance and integrating capacitors
Einp_high inp_high_src vcm diff_high 0 0.5
Einn_high inn_high_src vcm diff_high 0 -0.5
Rinp_high inp_high_src inp_high 10k
Rinn_high inn_high_src inn_high 10k
Cinp_high inp_high 0 0.6p
Cinn_high inn_high 0 0.6p
Einp_low inp_low_src vcm diff_low 0 0.5
Einn_low inn_low_src vcm diff_low 0 -0.5
Rinp_low inp_low_src inp_low 10k
Rinn_low inn_low_src inn_low 10k
Cinp_low inp_low 0 0.6p
Cinn_low inn_low 0 0.6p

* comparators, the low one with its references swapped
Xhigh vdd 0 inp_high inn_high vrefp vrefn stb q_high qb_high comparator
Xlow vdd 0 inp_low inn_low vrefn vrefp stb q_low qb_low comparator

* logic inputs of the integrator core and the bridge
Cq_high q_high 0 20f
Cqb_high qb_high 0 20f
Cq_low q_low 0 20f
Cqb_low qb_low 0 20f

.save v(q_high) v(q_low) v(stb) i(vdd) i(vrefp) i(vrefn)

.control
let half = vdd_cs/2
set half = $&half
set supply = $&vdd_cs
set period = $&period_cs
set first = $&first_cs

* A coarse staircase of 4 mV steps across +-80 mV, then 0.5 mV steps across 10 mV about its result.
set size = 0.004
set count = 40
set start_high = 0.045
set start_low = -0.205
set found = 1
foreach pass 1 2
  set used_high = $start_high
  set used_low = $start_low
  alterparam step = $size
  alterparam steps = $count
  alterparam start_high = $start_high
  alterparam start_low = $start_low
  reset
  let run_end = $first + $count*$period + 20n
  tran 2n $&run_end 0 20n

  * first strobe at which each output is high
  let late = time gt ($first + 20n)
  let first_high = vecmin(time + 1 - (v(q_high) gt $half)*late)
  let first_low = vecmin(time + 1 - (v(q_low) gt $half)*late)
  let index_high = floor((first_high - $first)/$period)
  let index_low = floor((first_low - $first)/$period)
  let th_high = $start_high + (index_high - 0.5)*$size
  let th_low = $start_low + (index_low - 0.5)*$size

  * A threshold outside the staircase is reported at its end.
  let outside = (index_high lt 1) + (first_high gt 0.5) + (index_low lt 1) + (first_low gt 0.5)
  if outside > 0
    set found = 0
  end
  if index_high < 1
    let th_high = $start_high
  end
  if first_high > 0.5
    let th_high = $start_high + $count*$size
  end
  if index_low < 1
    let th_low = $start_low
  end
  if first_low > 0.5
    let th_low = $start_low + $count*$size
  end

  if $pass = 1
    * both comparators and their ladders, from VDD and the references
    meas tran charge_vdd integ i(vdd) from=1u to=$&run_end
    meas tran charge_refp integ i(vrefp) from=1u to=$&run_end
    meas tran charge_refn integ i(vrefn) from=1u to=$&run_end
    let window = run_end - 1u
    let power_uw = -1e6*($supply*charge_vdd + ($supply/2 + 0.25)*charge_refp + ($supply/2 - 0.25)*charge_refn)/window
    let ladder_refp_uw = -1e6*($supply/2 + 0.25)*charge_refp/window
    print power_uw ladder_refp_uw
  end

  let next_high = th_high - 0.004
  let next_low = th_low - 0.004
  set start_high = $&next_high
  set start_low = $&next_low
  set size = 0.0005
  set count = 20
end

let th_high_mv = 1000*th_high
let th_low_mv = 1000*th_low
let error_high = abs(th_high - 0.125)
let error_low = abs(th_low + 0.125)
let error_mv = 1000*error_high
if error_low > error_high
  let error_mv = 1000*error_low
end
print error_mv th_high_mv th_low_mv

* Delay run: one strobe below, then one strobe 1 mV above the threshold found.
if $found = 1
  let trial_high = th_high + 0.001 - $used_high - 0.0005
  let trial_low = th_low + 0.001 - $used_low - 0.0005
  alterparam trial_high = $&trial_high
  alterparam trial_low = $&trial_low
  reset
  let delay_end = $first + 2*$period
  let strobe_on = $first + $period + 5n
  set strobe_on = $&strobe_on
  tran 0.1n $&delay_end 0 20n
  meas tran delay_high trig v(stb) val=$half rise=1 td=$strobe_on targ v(q_high) val=$half rise=1 td=$strobe_on
  meas tran delay_low trig v(stb) val=$half rise=1 td=$strobe_on targ v(q_low) val=$half rise=1 td=$strobe_on
  let decision_ns = 1e9*delay_high
  if delay_low > delay_high
    let decision_ns = 1e9*delay_low
  end
  print decision_ns
end
.endc

.end
