* overrange: the channel at +0.55 V and -0.55 V, which must give the end-of-scale codes
.include $ROOT/benches/channel_fixture.spice

.param vin1=0.55 vin2=-0.55
.param tin2={t0 + 36*tphase}
.param tstop={t0 + 98*tphase}

Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin1/2} {tin2} {vcm + vin1/2} {tin2 + 10n} {vcm + vin2/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin1/2} {tin2} {vcm - vin1/2} {tin2 + 10n} {vcm - vin2/2})
.save v(valid) v(word)
.tran 10n {tstop} 0 50n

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
let at1 = t0_c + 49*tphase_c
meas tran word1 find v(word) at=$&at1
let at2 = t0_c + 97*tphase_c
meas tran word2 find v(word) at=$&at2
let code_high = word1 - 4096*(word1 gt 2047.5)
let code_low = word2 - 4096*(word2 gt 2047.5)
echo "code_high = $&code_high"
echo "code_low = $&code_low"
* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc
.end
