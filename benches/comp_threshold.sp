* comp_threshold: both comparator thresholds on the integrator core's own output

* The feedback level is held at 0, so in counting each phase adds (Vin[p] + Vin[p-1])/4 to the
* differential output. After every strobe the control section sets the input from the decisions
* so far: a bisection brings the output near a threshold and a 1 mV staircase then crosses it,
* first for the high comparator and then for the low one.
.param tphase=406.9n tramp=1u tclk=1.2u nreset=5 nphases=44
.param tcount={tclk + nreset*tphase}
.param vcm={vdd/2}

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

* Simulator breakpoints every 1 ns from 1 ns before each clock edge to 21 ns after it, where
* the clock generator and the comparators make edges that no source marks. The source drives
* only its resistor.
Vgrid grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 {tphase} 0) r=0 td={tclk - 1n}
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

* sensor input, set by the control section between strobes
Vdiff diff 0 dc 0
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

.save v(outp) v(outn) v(stb) v(q_high) v(q_low) i(vsense_vdd) i(vsense_refp) i(vsense_refn) v(vrefp) v(vrefn)

.csparam tphase_c={tphase}
.csparam tramp_c={tramp}
.csparam tcount_c={tcount}
.csparam tstop_c={tcount + nphases*tphase}
.csparam nphases_c={nphases}
.csparam vdd_c={vdd}
.csparam vcm_c={vcm}
.csparam half={vdd/2}

.control
set tphase = $&tphase_c
set tcount = $&tcount_c
set half = $&half

* reltol 1e-4 through the supply ramp, where 5e-4 stopped two mismatch samples at ss_cold
* with 'timestep too small' at 0.56 us, then 5e-4
option reltol=1e-4
stop when time > $&tramp_c
tran 10n $&tstop_c 0 50n
let stopped = 0
let reached = time[length(time) - 1]
if reached < tramp_c
  let stopped = reached
end
delete all
option reltol=5e-4

* Each comparator is searched in its own coordinate x, the output for the high one and minus
* the output for the low one, so that both thresholds sit near x = 125 mV in a window from
* 76 mV to 172 mV. A bisection narrows the window to 7 mV, and a staircase of 1 mV steps from
* 0.5 mV below that bracket gives the threshold as the middle of its last two levels.
let window_low = 0.076
let window_high = 0.172
let coarse_width = 0.007
let unit_step = 0.001
let input_limit = 0.45

let count = nphases_c
let level = vector(count)*0
let common = vector(count)*0
let input = vector(count)*0
let threshold = vector(2)*0
let found = vector(2)*0
let delay = vector(2)*0
let strobe_cm = 0

let side = 0
let sign = 1
let stage = 0
let moving = 0
let bottom = window_low
let top = window_high
let top_tested = 0
let sweep = 0
let stair = 0
let steps = 0
let last_x = 0
let ceiling = window_high
let drift = 0
let missing = 0
let finished = 0
let final_strobe = 0
let retries = 0
let retuned = 0
let moved = 0

* One step a phase: run to 100 ns after the strobe, read the output at the strobe and the
* latched decisions, then set the input of this phase.
let k = 0
while k < count
  if stopped > 0
    break
  end
  if finished > 0
    break
  end
  let edge = $tcount + k*$tphase
  let pause = edge + 100n
  stop when time > $&pause
  resume
  delete all

  * A transient that stopped short voids the run, because the strobes it lacks would read as
  * a threshold of 0 V.
  let reached = time[length(time) - 1]
  if reached < pause
    let stopped = reached
    break
  end

  * STB is high through each phase and low in the gap, so the strobe is its first rise after
  * the gap begins.
  let output = v(outp) - v(outn)
  let dropped = vecmin(time + (1 - (v(stb) lt $half)*(time gt edge)))
  let instant = vecmin(time + (1 - (v(stb) gt $half)*(time gt dropped)))
  if instant > pause
    let missing = missing + 1
  end
  let at = time eq instant
  let level[k] = vecmax(output*at) + vecmin(output*at)
  let common[k] = vecmax((v(outp) + v(outn))/2*at) + vecmin((v(outp) + v(outn))/2*at) - vcm_c
  let final_strobe = instant
  let decided_high = v(q_high)
  let decided_low = v(q_low)
  let high = decided_high[length(time) - 1] gt $half
  let low = decided_low[length(time) - 1] gt $half

  * drift of the core with the level at 0, from the last phase against its inputs
  let previous = 0
  if k > 0
    let previous = input[k - 1]
  end
  if k > 1
    let drift = level[k] - level[k - 1] - (input[k - 2] + input[k - 1])/4
  end
  if k = 1
    let drift = level[1] - level[0] - input[0]/4
  end

  let x = sign*level[k]
  let beyond = high
  if side = 1
    let beyond = 1 - low
  end
  let ended = 0

  * coarse test, counted where it lands inside the bracket
  if stage = 1
    if x > bottom
      if x < top
        if beyond > 0
          let top = x
          let top_tested = 1
        else
          let bottom = x
        end
      end
    end
    if top - bottom <= coarse_width
      let stage = 2
      let moving = 0
    end
  end

  * 1 mV staircase, where the first level beyond gives the threshold. A staircase that is
  * beyond at its first level starts again 8 mV lower, up to four times: under mismatch the
  * bisection's large input steps can read a threshold more than 10 mV high, which the
  * staircase on a constant input does not confirm. The staircase's input comes from a drift
  * read after a large input step, which an integrator whose two sides differ in gain reads
  * wrongly (a P-side feedback capacitance 12.5% small gave steps of 0.13 mV that ran out of
  * phases). So each step that runs on the staircase's own input alone is measured, and the
  * first one more than half a unit off sets the input once from it.
  let restart = 0
  if stage = 3
    if beyond > 0
      if steps = 0
        if retries < 4
          let restart = 1
          let retries = retries + 1
          let bottom = bottom - 8*unit_step
        end
      end
    end
  end
  if restart > 0
    let stage = 2
    let moving = 0
  end
  if stage = 3
    if beyond > 0
      if steps > 0
        let found[side] = 1
        let threshold[side] = sign*(x + last_x)/2
        if side = 0
          let crossing = vecmin(time + (1 - (v(q_high) gt $half)*(time gt instant)))
          let strobe_cm = common[k]
        else
          let crossing = vecmin(time + (1 - (v(q_low) lt $half)*(time gt instant)))
        end
        if crossing < pause
          let delay[side] = crossing - instant
        end
      end
      let ended = 1
    else
      if steps > 0
        if retuned = 0
          let moved = x - last_x
          if abs(moved - unit_step) > unit_step/2
            let stair = stair + 2*sign*(unit_step - moved)
            let retuned = 1
          end
        end
      end
      let last_x = x
      let steps = steps + 1
      if x > ceiling
        let ended = 1
      end
    end
  end

  if ended > 0
    if side = 1
      let finished = 1
    else
      let side = 1
      let sign = -1
      let retries = 0
      let stage = 0
      let moving = 0
      let bottom = window_low
      let top = window_high
      let top_tested = 0
    end
  end

  * The move to the middle of a window ends with the input at 0, in two phases from reset and
  * in three from the other side. Each input enters two phases, so a move made in one leaves
  * the input swinging from phase to phase. The staircase runs on a constant input that also
  * cancels the core's drift. With a large input at the strobe the comparator reads up to
  * about 1 mV low, so the bisection only brackets and the staircase gives the threshold.
  let drive = stair
  if stage = 2
    if moving = 1
      let drive = stair
      let stage = 3
      let steps = 0
      let retuned = 0
    end
    if moving = 0
      let stair = 2*(sign*unit_step - drift)
      let ceiling = window_high + unit_step/2
      if top_tested > 0
        let ceiling = top + 4*unit_step
      end
      let start = sign*(bottom - unit_step/2) - level[k] - 2*drift
      let drive = (4*start - previous - stair)/2
      let moving = 1
    end
  end
  if stage = 1
    let drive = 4*(sign*(top + bottom)/2 - level[k] - drift) - previous
  end
  if stage = 0
    if moving = 2
      let drive = 0
      let stage = 1
    end
    if moving = 1
      let drive = sweep
      let moving = 2
    end
    if moving = 0
      let sweep = sign*(top + bottom)/2 - level[k] - 3*drift - previous/4
      let drive = sweep
      let moving = 1
      if side = 0
        let drive = 2*(sign*(top + bottom)/2 - level[k] - 2*drift) - previous/2
        let moving = 2
      end
    end
  end
  if drive > input_limit
    let drive = input_limit
  end
  if drive < -input_limit
    let drive = -input_limit
  end
  let input[k] = drive
  alter vdiff dc = $&drive
  let k = k + 1
end

if stopped > 0
  let stopped_us = 1e6*stopped
  echo "comp_threshold: the transient stopped at $&stopped_us us, so no figure is printed"
else
  * both comparators and their ladders, from the end of reset to the last strobe
  let from = $tcount
  let to = final_strobe
  meas tran current_vdd avg i(vsense_vdd) from=$&from to=$&to
  meas tran current_refp avg i(vsense_refp) from=$&from to=$&to
  meas tran current_refn avg i(vsense_refn) from=$&from to=$&to
  let power_uw = 1e6*(vdd_c*current_vdd + (vcm_c + 0.25)*current_refp + (vcm_c - 0.25)*current_refn)
  echo "power_uw = $&power_uw"

  * the reference that the core and the ladders see behind the source's 100 Ohm
  let reference = v(vrefp) - v(vrefn)
  meas tran reference_avg avg reference from=$&from to=$&to
  echo "reference_v = $&reference_avg"
  echo "phases = $&k"

  * Beyond the window the bench knows a bound, not a figure, so it prints none.
  let complete = found[0]*found[1]*finished
  if missing > 0
    echo "comp_threshold: strobes are missing from the run"
    let complete = 0
  end
  if finished = 0
    echo "comp_threshold: the search did not end within its phases"
  end
  if found[0] = 0
    echo "comp_threshold: the high threshold lies outside its window"
  end
  if found[1] = 0
    echo "comp_threshold: the low threshold lies outside its window"
  end
  if complete > 0
    let th_high_mv = 1000*threshold[0]
    let th_low_mv = 1000*threshold[1]
    let error_high = abs(threshold[0] - 0.125)
    let error_low = abs(threshold[1] + 0.125)
    let error_mv = 1000*error_high
    if error_low > error_high
      let error_mv = 1000*error_low
    end
    let decision_ns = 1e9*vecmax(delay)
    let strobe_cm_mv = 1000*strobe_cm
    echo "th_high_mv = $&th_high_mv"
    echo "th_low_mv = $&th_low_mv"
    echo "error_mv = $&error_mv"
    echo "decision_ns = $&decision_ns"
    echo "strobe_cm_mv = $&strobe_cm_mv"
  end
end

* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=

* the exit status voids a stopped run
if stopped > 0
  quit 1
end
.endc
.end
