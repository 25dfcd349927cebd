* comp_threshold: both comparator thresholds on the integrator core's own output staircase

* The feedback level is held at 0, so in counting each phase adds (Vin[p] + Vin[p-1])/4 to the
* differential output. A large input lifts the output to the start of a window, a small one
* steps it across the threshold, and then the same for the low comparator.
.param tphase=406.9n tramp=1u tclk=1.2u nreset=5
.param tcount={tclk + nreset*tphase}
.param vcm={vdd/2}
.param step_high=6m step_low=6m nhigh=16 nlow=16 vup=146m vdown=-496m trim=0
.param tdown={tcount + (nhigh + 2)*tphase}

* supply and chip reference, ramped together
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vrefp refp_s 0 pwl(0 0 {tramp} {vcm + 0.25})
Vrefn refn_s 0 pwl(0 0 {tramp} {vcm - 0.25})
Vcm cm_s 0 pwl(0 0 {tramp} {vcm})
Rrefp refp_s vrefp 100
Rrefn refn_s vrefn 100
Rcm cm_s vcm 100
Crefp vrefp 0 10p
Crefn vrefn 0 10p
Ccm vcm 0 10p
Xbias vdd 0 ibota vcmi bias

* clock through the transistor clock generator
Vclk clk_s 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
Rclk clk_s clk 200
Xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen

* Simulator breakpoints every 0.5 ns for the 24 ns after each clock edge, where the clock
* generator and the comparators make edges that no source marks. The source drives only its
* resistor. With 1 ns corners for 15 ns the run at ss_cold stopped 16 ns after an edge.
Vgrid grid 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 16.5n 1 17n 0 17.5n 1 18n 0 18.5n 1 19n 0 19.5n 1 20n 0 20.5n 1 21n 0 21.5n 1 22n 0 22.5n 1 23n 0 23.5n 1 24n 0 30n 0 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k

* modes change 5 ns after the clock edge, reset ends into counting
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tcount + 5n} {vdd} {tcount + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tcount + 5n} 0 {tcount + 6n} {vdd})
Rres res_s res 1k
Rcnt cnt_s cnt 1k
Rcyc cyc 0 1k
Rside side 0 1k

* feedback level held at 0
Vlogic logic_s 0 pwl(0 0 {tramp} {vdd})
Rdh dh 0 1k
Rdhb logic_s dhb 1k
Rdl logic_s dl 1k
Rdlb dlb 0 1k

* sensor input: up to the high window, small steps, down to the low window, small steps
Vdiff diff 0 pwl(0 0 {tcount + 10n} 0 {tcount + 11n} {vup + trim}
+ {tcount + tphase + 10n} {vup + trim} {tcount + tphase + 11n} {2*step_high + trim}
+ {tdown + 10n} {2*step_high + trim} {tdown + 11n} {vdown + trim}
+ {tdown + tphase + 10n} {vdown + trim} {tdown + tphase + 11n} {-2*step_low + trim})
Binp inp_s 0 v=v(cm_s) + v(diff)/2
Binn inn_s 0 v=v(cm_s) - v(diff)/2
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p

Xcore vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt cyc side dh dhb dl dlb integrator_core

* both comparators as in the channel, with their supply and reference currents sensed
Vsense_vdd vdd vdd_comp 0
Vsense_refp vrefp vrefp_comp 0
Vsense_refn vrefn vrefn_comp 0
Xhigh vdd_comp 0 outp outn vrefp_comp vrefn_comp stb q_high qb_high comparator
Xlow vdd_comp 0 outp outn vrefn_comp vrefp_comp stb q_low qb_low comparator

* Decision loads: the gates that DH, DHB, DL and DLB drive in the core's level selection and
* switch gating (the core here takes its level from the bench), and 20 fF of logic on DH and DL.
XMdh1 0 q_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdh2 0 q_high 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdhb1 vdd qb_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdhb2 vdd qb_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdhb3 vdd qb_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMdhb4 0 qb_high 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMdl1 vdd q_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdl2 vdd q_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMdl3 vdd q_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMdl4 0 q_low 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMdlb1 0 qb_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdlb2 0 qb_low 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCq_high q_high 0 cparasitic C=20f
XCq_low q_low 0 cparasitic C=20f

* reltol 5e-4 halves the cost of the core against 1e-4
.option reltol=5e-4

.save v(outp) v(outn) v(stb) v(q_high) v(q_low) i(vsense_vdd) i(vsense_refp) i(vsense_refn)

.csparam tphase_c={tphase}
.csparam tramp_c={tramp}
.csparam tcount_c={tcount}
.csparam vdd_c={vdd}
.csparam vcm_c={vcm}
.csparam half={vdd/2}

.control
set tphase = $&tphase_c
set tcount = $&tcount_c
set half = $&half

* A coarse run with 6 mV steps across 76 mV to 172 mV and back across -76 mV to -172 mV,
* then a fine run with 1 mV steps that starts just short of each coarse result. With the
* level held at 0 the core integrates its own offset, a drift of several mV a phase in some
* mismatch samples, so the second run cancels it with a constant input (trim), and a side
* that the drift kept from flipping in the first run gets a coarse window again.
set step_high = 0.006
set step_low = 0.006
set nhigh = 16
set nlow = 16
set vup = 0.146
set vdown = -0.496
set trim = 0
foreach pass 1 2
  if $pass = 2
    alterparam step_high = $step_high
    alterparam step_low = $step_low
    alterparam nhigh = $nhigh
    alterparam nlow = $nlow
    alterparam vup = $vup
    alterparam vdown = $vdown
    alterparam trim = $trim
    reset
  end
  let tdown = $tcount + ($nhigh + 2)*$tphase
  let tstop = tdown + ($nlow + 2)*$tphase + 150n

  * reltol 1e-4 through the supply ramp, where 5e-4 stopped two mismatch samples at ss_cold
  * with 'timestep too small' at 0.56 us, then back to 5e-4
  option reltol=1e-4
  stop when time > $&tramp_c
  tran 10n $&tstop 0 50n
  delete all
  option reltol=5e-4
  resume

  * Output and decisions at every strobe from the end of reset on, index k after phase k - 1.
  * STB is high through each phase and low in the gap, so a strobe is its first rise after the
  * gap begins.
  let output = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  let count = $nhigh + $nlow + 5
  let strobe = vector(count)*0
  let level = vector(count)*0
  let cm = vector(count)*0
  let high = vector(count)*0
  let low = vector(count)*0
  let k = 0
  while k < count
    let edge = $tcount + k*$tphase
    let dropped = vecmin(time + (1 - (v(stb) lt $half)*(time gt edge)))
    let instant = vecmin(time + (1 - (v(stb) gt $half)*(time gt dropped)))
    let at = time eq instant
    let read = vecmin(time + (1 - (time gt instant + 100n)))
    let later = time eq read
    let strobe[k] = instant
    let level[k] = vecmax(output*at) + vecmin(output*at)
    let cm[k] = vecmax(common*at) + vecmin(common*at) - vcm_c
    let high[k] = vecmax(v(q_high)*later) gt $half
    let low[k] = vecmax(v(q_low)*later) gt $half
    let k = k + 1
  end

  * First strobe after which DH reads high, and first after which DL reads low. An edge
  * missing from a window marks a threshold beyond it.
  let last_high = $nhigh + 2
  let flip_high = 0
  let k = 1
  while k <= last_high
    if flip_high = 0
      if high[k] > 0.5
        let flip_high = k
      end
    end
    let k = k + 1
  end
  let flip_low = 0
  let k = last_high + 1
  while k < count
    if flip_low = 0
      if low[k] < 0.5
        let flip_low = k
      end
    end
    let k = k + 1
  end

  let th_high = level[last_high]
  let on_high = strobe[last_high]
  if flip_high > 0
    let th_high = (level[flip_high] + level[flip_high - 1])/2
    let on_high = strobe[flip_high]
  end
  if high[0] > 0.5
    let th_high = level[0]
  end
  let th_low = level[count - 1]
  let on_low = strobe[count - 1]
  if flip_low > 0
    let th_low = (level[flip_low] + level[flip_low - 1])/2
    let on_low = strobe[flip_low]
  end
  if low[last_high] < 0.5
    let th_low = level[last_high]
  end

  if $pass = 1
    * both comparators and their ladders
    let from = $tcount
    meas tran current_vdd avg i(vsense_vdd) from=$&from to=$&tstop
    meas tran current_refp avg i(vsense_refp) from=$&from to=$&tstop
    meas tran current_refn avg i(vsense_refn) from=$&from to=$&tstop
    let power_uw = 1e6*(vdd_c*current_vdd + (vcm_c + 0.25)*current_refp + (vcm_c - 0.25)*current_refn)
    set power_uw = $&power_uw
    set coarse_high = $&th_high
    set coarse_low = $&th_low
    set delay_high = 0
    set delay_low = 0
    if flip_high > 0
      meas tran decided_high_coarse when v(q_high)=$half rise=1 from=$&on_high
      let delay = decided_high_coarse - on_high
      set delay_high = $&delay
    end
    if flip_low > 0
      meas tran decided_low_coarse when v(q_low)=$half fall=1 from=$&on_low
      let delay = decided_low_coarse - on_low
      set delay_low = $&delay
    end

    * Core gain g and per-phase drift d from the coarse run: the high steps give g*step + d,
    * the two-phase step down gives g*vdown/2 + 2d. A trim of -2d/g cancels d.
    let rise = (level[last_high] - level[2])/$nhigh
    let fall = level[last_high + 2] - level[last_high]
    let gain = (fall - 2*rise)/($vdown/2 - 2*$step_high)
    let drift = rise - gain*$step_high
    let trim = -2*drift/gain

    * second run, 1 mV steps from 0.5 mV short of the last strobe that did not flip
    set fine_high = 0
    set fine_low = 0
    let high_target = 0.076
    let step_high = 0.006
    let count_high = 16
    if flip_high > 2
      set fine_high = 1
      let high_target = level[flip_high - 1] - 0.0005
      let step_high = 0.001
      let count_high = 7
    end
    let low_target = -0.076
    let step_low = 0.006
    let count_low = 16
    if flip_low > last_high + 2
      set fine_low = 1
      let low_target = level[flip_low - 1] + 0.0005
      let step_low = 0.001
      let count_low = 7
    end
    let vup_next = $vup + 2*(high_target - level[2] + 1.5*drift)/gain - (step_high - $step_high)
    let predicted = high_target + count_high*gain*step_high
    let vdown_next = 2*(low_target - predicted)/gain - (step_high - step_low)
    set vup = $&vup_next
    set vdown = $&vdown_next
    set trim = $&trim
    set step_high = $&step_high
    set step_low = $&step_low
    set nhigh = $&count_high
    set nlow = $&count_low
  end

  if $pass = 2
    * A fine window that does not bracket its edge keeps the coarse result. Where it does, the
    * overdrive at the deciding strobe is at most 1 mV, which is what decision_ns is read at.
    if $fine_high = 1
      if flip_high < 3
        let th_high = $coarse_high
      else
        meas tran decided_high when v(q_high)=$half rise=1 from=$&on_high
        let delay = decided_high - on_high
        set delay_high = $&delay
      end
    end
    if $fine_low = 1
      if flip_low < last_high + 3
        let th_low = $coarse_low
      else
        meas tran decided_low when v(q_low)=$half fall=1 from=$&on_low
        let delay = decided_low - on_low
        set delay_low = $&delay
      end
    end
    let strobe_cm_mv = 1000*cm[flip_high]
  end
end

let power_uw = $power_uw
let th_high_mv = 1000*th_high
let th_low_mv = 1000*th_low
let error_high = abs(th_high - 0.125)
let error_low = abs(th_low + 0.125)
let error_mv = 1000*error_high
if error_low > error_high
  let error_mv = 1000*error_low
end
echo "th_high_mv = $&th_high_mv"
echo "th_low_mv = $&th_low_mv"
echo "error_mv = $&error_mv"
echo "power_uw = $&power_uw"
let decision_ns = 1e9*$delay_high
if $delay_low > $delay_high
  let decision_ns = 1e9*$delay_low
end
echo "decision_ns = $&decision_ns"
if $pass = 2
  echo "strobe_cm_mv = $&strobe_cm_mv"
end

* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc
.end
