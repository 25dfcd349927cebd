* int_settle: integrator settling to 0.025% in a counting phase and in a cyclic step

.param tphase=406.9n tramp=1u tclk=2u
.param vcm={vdd/2} vin=0.5
.param level=0 ncount=0 nadjust=0 cyclic=0

* phases 0 and 1 reset, then ncount counting and nadjust adjustment phases, then the
* measured phase, a counting phase or the first cyclic step
.param tres={tclk + 8*tphase} tcount={tres + 2*tphase}
.param tadjust={tcount + ncount*tphase} tstart={tadjust + nadjust*tphase}
.param tstop={tstart + 3*tphase + 20n}
.param count_end={cyclic*tadjust + (1 - cyclic)*tstop}
.param high={(level + abs(level))/2} low={1 - (abs(level) - level)/2}

* supply, reference and bias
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

* clock from the transistor clock generator, the measured phase stretched to three phases
Vclk clk_p 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
Vhold clk_s clk_p pwl(0 0 {tstart + tphase} 0 {tstart + tphase + 2n} {vdd} {tstart + 2*tphase} {vdd} {tstart + 2*tphase + 2n} 0)
Rclk clk_s clk 200
Xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen

* Simulator breakpoints for the 15 ns after each clock edge, driving only their resistor
Vgrid grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 20n 0 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k

* Breakpoints every 1 ns from 40 ns before the measured phase to its end, so that no step is
* longer. The tail and the final value moved by up to half the band with 20 ns steps.
.param fine=1n
Vfine fine 0 pwl(0 0 {fine} 1 {2*fine} 0) r=0 td={tstart - 40n}
Rfine fine 0 1k

* modes change in the gap, 5 ns after the clock edge
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tcount + 5n} {vdd} {tcount + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tcount + 5n} 0 {tcount + 6n} {vdd} {count_end + 5n} {vdd} {count_end + 6n} {(1 - cyclic)*vdd})
Vcyc cyc_s 0 pwl(0 0 {tstart + 5n} 0 {tstart + 6n} {cyclic*vdd})
Rres res_s res 1k
Rcnt cnt_s cnt 1k
Rcyc cyc_s cyc 1k

* feedback level 0 up to the measured phase, then the case's level, changed in the gap
Vdh dh_s 0 pwl(0 0 {tstart + 5n} 0 {tstart + 6n} {high*vdd})
Vdhb dhb_s 0 pwl(0 0 {tramp} {vdd} {tstart + 5n} {vdd} {tstart + 6n} {(1 - high)*vdd})
Vdl dl_s 0 pwl(0 0 {tramp} {vdd} {tstart + 5n} {vdd} {tstart + 6n} {low*vdd})
Vdlb dlb_s 0 pwl(0 0 {tstart + 5n} 0 {tstart + 6n} {(1 - low)*vdd})
Rdh dh_s dh 1k
Rdhb dhb_s dhb 1k
Rdl dl_s dl 1k
Rdlb dlb_s dlb 1k

* sensor: the input is on well before reset ends
Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin/2})
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p

Xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt cyc 0 dh dhb dl dlb integrator_core

* next stage: both comparators, as load with their strobe held high, because their
* regenerations stopped this run with 'timestep too small' at the cold corners
Xhigh vdd 0 outp outn vrefp vrefn vdd qh qhb comparator
Xlow vdd 0 outp outn vrefn vrefp vdd ql qlb comparator
Cqh qh 0 20f
Cql ql 0 20f

.save v(outp) v(outn) v(inp) v(inn) v(p1) v(p1e)
+ v(xdut.xota.boost_n) v(xdut.xota.boost_p) v(xdut.xota.fold_n) v(xdut.xota.fold_p)
.tran 5n {tstop} {tres} 20n

.csparam tres_c={tres}
.csparam tphase_c={tphase}
.csparam vcm_c={vcm}
.csparam half={vdd/2}

* Five cases: the 0.5 V input flip at level 0, the level switched from 0 to +1 and to -1
* (VCM leaves the reference pair through two mid-rail gates), and the first cyclic step with
* d = 0 and with d = +1 after two counting phases of 0.25 V. Every case settles into the band
* of the first, 0.025% of the output step of the 0.5 V flip (about 60 uV). settle_ns is the
* worst of the three counting cases, the 0.5 V step of the specification's row, and
* settle_cyclic_ns the worst of the two cyclic steps. reltol is 1e-4 up to the measured phase
* and 1e-5 in it, where the steps are at most 1 ns.
*
* boost_min_v is the lowest regulated-cascode gate (boost_n, boost_p) from the reset phases to
* the end of each measured phase, and cascode_vgs_min_v the lowest gate-source voltage of those
* cascodes: a cascode that the input pair starves shows both falling towards 0 V. The phase
* after the stretched one is left out, because it repeats the case's level on a settled output,
* a step that no conversion makes.
.control
set cases = ( flip high low cyclic_zero cyclic_high )
set levels = ( 0 1 -1 0 1 )
set inputs = ( 0.5 0.5 0.5 0.25 0.25 )
set counts = ( 0 0 0 2 2 )
set adjusts = ( 0 0 0 2 2 )
set cyclics = ( 0 0 0 1 1 )
let worst = 0
let worst_cyclic = 0
let boost_low = 10
let vgs_low = 10
let index = 0
let band = 0
foreach case $cases
  let index = index + 1
  set level = $levels[$&index]
  set input = $inputs[$&index]
  set count = $counts[$&index]
  set adjust = $adjusts[$&index]
  set cycle = $cyclics[$&index]
  alterparam level = $level
  alterparam vin = $input
  alterparam ncount = $count
  alterparam nadjust = $adjust
  alterparam cyclic = $cycle
  reset
  let tstart = tres_c + (2 + $count + $adjust)*tphase_c
  let tfine = tstart - 40n
  let tstop = tstart + 3*tphase_c + 20n
  let tlate = tstart + 1000n
  let tprobe = tstart + 350n
  option reltol=1e-4
  stop when time > $&tfine
  run
  delete all
  option reltol=1e-5
  resume

  * the measured phase runs from the rise of P1 to the fall of P1E, three phases later
  meas tran tbegin_$case when v(p1)=$&half rise=1 from=$&tstart to=$&tstop
  meas tran tend_$case when v(p1e)=$&half fall=1 from=$&tlate to=$&tstop
  let output = v(outp) - v(outn)
  let sensor = v(inp) - v(inn)
  meas tran vbegin_$case find output at=$&tstart
  meas tran vsensor_$case find sensor at=$&tprobe
  let tb = tbegin_$case
  let tlast_point = tend_$case - 1n
  meas tran vfinal_$case find output at=$&tlast_point
  let step = vfinal_$case - vbegin_$case
  if index = 1
    let band = 0.00025*abs(step)
  end
  let error = abs(output - vfinal_$case)
  meas tran tlast_$case when error=$&band fall=last from=$&tb to=$&tlast_point
  let settle = 1e9*(tlast_$case - tb)
  let sensor_error = 1e6*(vsensor_$case - $input)
  let common = (v(outp) + v(outn))/2
  meas tran cm_out_$case find common at=$&tlast_point
  let cm_error = 1000*(cm_out_$case - vcm_c)
  echo "settle_{$case}_ns = $&settle"
  echo "step_{$case}_v = $&step"
  echo "sensor_error_{$case}_uv = $&sensor_error"
  echo "out_cm_error_{$case}_mv = $&cm_error"

  * cascodes up to the end of the measured phase
  let vgs_n = v(xdut.xota.boost_n) - v(xdut.xota.fold_n)
  let vgs_p = v(xdut.xota.boost_p) - v(xdut.xota.fold_p)
  meas tran boost_n_min_$case min v(xdut.xota.boost_n) from=$&tres_c to=$&tlast_point
  meas tran boost_p_min_$case min v(xdut.xota.boost_p) from=$&tres_c to=$&tlast_point
  meas tran vgs_n_min_$case min vgs_n from=$&tres_c to=$&tlast_point
  meas tran vgs_p_min_$case min vgs_p from=$&tres_c to=$&tlast_point
  let case_boost = boost_n_min_$case
  if boost_p_min_$case < case_boost
    let case_boost = boost_p_min_$case
  end
  let case_vgs = vgs_n_min_$case
  if vgs_p_min_$case < case_vgs
    let case_vgs = vgs_p_min_$case
  end
  echo "boost_min_{$case}_v = $&case_boost"
  echo "cascode_vgs_min_{$case}_v = $&case_vgs"
  if case_boost < boost_low
    let boost_low = case_boost
  end
  if case_vgs < vgs_low
    let vgs_low = case_vgs
  end

  if index < 4
    if settle > worst
      let worst = settle
    end
  else
    if settle > worst_cyclic
      let worst_cyclic = settle
    end
  end
end
echo "settle_ns = $&worst"
echo "settle_cyclic_ns = $&worst_cyclic"
echo "boost_min_v = $&boost_low"
echo "cascode_vgs_min_v = $&vgs_low"
* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc
.end
