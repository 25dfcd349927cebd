* convert: one conversion at the typical corner after a supply ramp
.include $ROOT/benches/channel_fixture.spice

.param vin=0.2
.param tstop={t0 + 50*tphase}

Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin/2})
.save v(valid) v(word)
.tran 10n {tstop} 0 50n

.csparam vin_c={vin}
.csparam t0_c={t0}
.csparam tphase_c={tphase}

.control
* reltol 1e-4 through the supply ramp, where 5e-4 stopped mismatch samples at 1.08 V
option reltol=1e-4
stop when time > $&tramp_c
run
delete all
option reltol=5e-4
resume
let at = t0_c + 49*tphase_c
meas tran word1 find v(word) at=$&at
meas tran valid1 find v(valid) at=$&at
let code = word1 - 4096*(word1 gt 2047.5)
let valid = valid1/vdd_c
echo "input_v = $&vin_c"
echo "code = $&code"
echo "valid = $&valid"
* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc
.end
