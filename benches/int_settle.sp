* int_settle: integrator settling in a counting phase after a 0.5 V differential input flip

.param tphase=406.9n tramp=1u tclk=2u
.param vcm={vdd/2} vin=0.5
* phases 0 and 1 reset, phase 2 is the measured counting phase
.param tres={tclk + 20*tphase}
.param tstart={tres + 2*tphase} tstop={tstart + 3*tphase + 20n}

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

* clock from the transistor clock generator, phase 2 stretched to three phases for its final value
Vclk clk_p 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
Vhold clk_s clk_p pwl(0 0 {tstart + tphase} 0 {tstart + tphase + 2n} {vdd} {tstart + 2*tphase} {vdd} {tstart + 2*tphase + 2n} 0)
Rclk clk_s clk 200
Xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen

* modes change in the gap, 5 ns after the clock edge; level held at zero
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tres + 5n} {vdd} {tres + 6n} {vdd} {tstart + 5n} {vdd} {tstart + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tstart + 5n} 0 {tstart + 6n} {vdd})
Rres res_s res 1k
Rcnt cnt_s cnt 1k
Vdh dh 0 0
Vdhb dhb 0 pwl(0 0 {tramp} {vdd})
Vdl dl 0 pwl(0 0 {tramp} {vdd})
Vdlb dlb 0 0

* sensor: the full input is on well before reset ends
Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin/2})
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p

Xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt 0 0 dh dhb dl dlb integrator_core

* next stage: both comparators, as load with their strobe held high, because their
* regenerations stopped this run with 'timestep too small' at the cold corners
Xhigh vdd 0 outp outn vrefp vrefn vdd qh qhb comparator
Xlow vdd 0 outp outn vrefn vrefp vdd ql qlb comparator
Cqh qh 0 20f
Cql ql 0 20f

.save v(outp) v(outn) v(inp) v(inn) v(p1) v(p2) v(p1e) v(p2e)
.tran 5n {tstop} {tres} 20n

.csparam tstart_c={tstart}
.csparam tstop_c={tstop}
.csparam tfine={tstart - 40n}
.csparam vin_c={vin}
.csparam vcm_c={vcm}
.csparam half={vdd/2}

* reltol 1e-4 up to the measured phase, then 1e-5 for its 60 uV band
.control
option reltol=1e-4
stop when time > $&tfine
run
delete all
option reltol=1e-5
resume

* phase 2 runs from the rise of P1 to the fall of P1E, three phases later
meas tran tbegin when v(p1)=$&half rise=1 from=$&tstart_c to=$&tstop_c
let tlate = tstart_c + 1000n
meas tran tend when v(p1e)=$&half fall=1 from=$&tlate to=$&tstop_c
let tprobe = tstart_c + 350n
let output = v(outp) - v(outn)
let sensor = v(inp) - v(inn)
meas tran vbegin find output at=$&tstart_c
meas tran vsensor find sensor at=$&tprobe
let tlast_point = tend - 1n
meas tran vfinal find output at=$&tlast_point
let step = vfinal - vbegin
let band = 0.00025*abs(step)
let error = abs(output - vfinal)
meas tran tlast when error=$&band fall=last from=$&tbegin to=$&tlast_point
let settle = 1e9*(tlast - tbegin)
let sensor_error = 1e6*(vsensor - vin_c)
let common = (v(outp) + v(outn))/2
meas tran cm_out find common at=$&tlast_point
let cm_error = 1000*(cm_out - vcm_c)
echo "settle_ns = $&settle"
echo "output_step_v = $&step"
echo "sensor_error_uv = $&sensor_error"
echo "out_cm_error_mv = $&cm_error"
.endc
.end
