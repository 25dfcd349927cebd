* bias start-up after a supply ramp from 0 V

.param ramp_us=1

* supply ramp
Vramp supply 0 pwl(0 0 {ramp_us*1u} {vdd})
Rsupply supply vdd 10
Vcell vdd vdd_cell 0

Xdut vdd_cell 0 ibota vcmi bias

* Worst-case leakage that holds the core off, so the ramp relies on the start-up circuit.
* Without it the beta multiplier leaves zero on its own in simulation.
Rleak_ng xdut.ng 0 20meg
Rleak_pg xdut.pg vdd_cell 20meg

* OTA reference diode and the integrator inputs on VCMI
XMload load load vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
Vsense load ibota 0
XCload vcmi 0 cap_cmim w=36u l=36u m=1

.save i(vsense) i(vcell) v(vcmi)

* A 1 ms ramp needs no fine steps, so the step limit follows the ramp.
.tran {ramp_us*1n} {ramp_us*1u+40u} 0 {max(20n, ramp_us*5n)}

.csparam settled={ramp_us*1u+20u}
.csparam supply_v={vdd}

.control
run
meas tran iref_a find i(vsense) at=$&settled
meas tran icell_a find i(vcell) at=$&settled
meas tran vcmi_at find v(vcmi) at=$&settled
let iref_ua = iref_a*1e6
let power_uw = supply_v*(icell_a + iref_a)*1e6
echo "iref_ua = $&iref_ua"
echo "vcmi_v = $&vcmi_at"
echo "power_uw = $&power_uw"
* ngspice CPU seconds from utime and stime in /proc, because rusage reports wall-clock
* time in this build; $d passes a dollar sign to the shell
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.2f | xargs echo cpu_s \=
.endc

.end
