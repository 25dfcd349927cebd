* channel_dc: seven conversions across 90% of full scale after a supply ramp
.include $ROOT/benches/channel_fixture.spice

.param vin0=0 vin1=-0.45 vin2=-0.3 vin3=-0.15 vin4=0 vin5=0.15 vin6=0.3 vin7=0.45
.param tin1={t0 + 36*tphase} tin2={tin1 + 48*tphase} tin3={tin2 + 48*tphase} tin4={tin3 + 48*tphase}
.param tin5={tin4 + 48*tphase} tin6={tin5 + 48*tphase} tin7={tin6 + 48*tphase}
.param tstop={t0 + 386*tphase}

* inputs change in the cyclic steps of the conversion before, while the floating pairs are isolated
Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin0/2}
+ {tin1} {vcm + vin0/2} {tin1 + 10n} {vcm + vin1/2} {tin2} {vcm + vin1/2} {tin2 + 10n} {vcm + vin2/2}
+ {tin3} {vcm + vin2/2} {tin3 + 10n} {vcm + vin3/2} {tin4} {vcm + vin3/2} {tin4 + 10n} {vcm + vin4/2}
+ {tin5} {vcm + vin4/2} {tin5 + 10n} {vcm + vin5/2} {tin6} {vcm + vin5/2} {tin6 + 10n} {vcm + vin6/2}
+ {tin7} {vcm + vin6/2} {tin7 + 10n} {vcm + vin7/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin0/2}
+ {tin1} {vcm - vin0/2} {tin1 + 10n} {vcm - vin1/2} {tin2} {vcm - vin1/2} {tin2 + 10n} {vcm - vin2/2}
+ {tin3} {vcm - vin2/2} {tin3 + 10n} {vcm - vin3/2} {tin4} {vcm - vin3/2} {tin4 + 10n} {vcm - vin4/2}
+ {tin5} {vcm - vin4/2} {tin5 + 10n} {vcm - vin5/2} {tin6} {vcm - vin5/2} {tin6 + 10n} {vcm - vin6/2}
+ {tin7} {vcm - vin6/2} {tin7 + 10n} {vcm - vin7/2})
.save v(valid) v(word) v(xdut.outp) v(xdut.outn) i(vdd) i(vrefp) i(vrefn) i(vcm)
+ v(xdut.p2) v(xdut.clko) v(xdut.cyc) v(xdut.stb) v(xdut.p1e) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.vcmi)
.tran 10n {tstop} 0 50n

.csparam t0_c={t0}
.csparam tphase_c={tphase}
.csparam half={vdd/2}

* Every measure runs in the control block: a .meas card makes ngspice run the deck a
* second time, and the second run gets no sequencer, because a vvp simulation loads once.
.control
* reltol 1e-4 through the supply ramp, where 5e-4 stopped mismatch samples at 1.08 V
option reltol=1e-4
stop when time > $&tramp_c
run
delete all
option reltol=5e-4
resume

* code after each measured conversion, read in the middle of VALID
let at1 = t0_c + 97*tphase_c
meas tran word1 find v(word) at=$&at1
let code1 = word1 - 4096*(word1 gt 2047.5)
let at2 = t0_c + 145*tphase_c
meas tran word2 find v(word) at=$&at2
let code2 = word2 - 4096*(word2 gt 2047.5)
let at3 = t0_c + 193*tphase_c
meas tran word3 find v(word) at=$&at3
let code3 = word3 - 4096*(word3 gt 2047.5)
let at4 = t0_c + 241*tphase_c
meas tran word4 find v(word) at=$&at4
let code4 = word4 - 4096*(word4 gt 2047.5)
let at5 = t0_c + 289*tphase_c
meas tran word5 find v(word) at=$&at5
let code5 = word5 - 4096*(word5 gt 2047.5)
let at6 = t0_c + 337*tphase_c
meas tran word6 find v(word) at=$&at6
let code6 = word6 - 4096*(word6 gt 2047.5)
let at7 = t0_c + 385*tphase_c
meas tran word7 find v(word) at=$&at7
let code7 = word7 - 4096*(word7 gt 2047.5)
meas tran valid7 find v(valid) at=$&at7

* supply and reference power over the seven measured conversions
let from = t0_c + 48*tphase_c
let to = t0_c + 384*tphase_c
meas tran idd avg i(vdd) from=$&from to=$&to
meas tran irefp avg i(vrefp) from=$&from to=$&to
meas tran irefn avg i(vrefn) from=$&from to=$&to
meas tran icm avg i(vcm) from=$&from to=$&to
let power = -1e6*(vdd_c*idd + (vcm_c + 0.25)*irefp + (vcm_c - 0.25)*irefn + vcm_c*icm)

* output common mode in the counting phases of conversion 4
let common = (v(xdut.outp) + v(xdut.outn))/2
let from = t0_c + 200*tphase_c
let to = t0_c + 212*tphase_c
meas tran outcm avg common from=$&from to=$&to
let cm_error = 1000*(outcm - vcm_c)

* OTA input common mode against VCMI over the seven measured conversions
let input_cm = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2 - v(xdut.vcmi)
let from = t0_c + 48*tphase_c
let to = t0_c + 384*tphase_c
meas tran input_cm_min min input_cm from=$&from to=$&to
meas tran input_cm_max max input_cm from=$&from to=$&to
meas tran vcmi_avg avg v(xdut.vcmi) from=$&from to=$&to
let input_cm_low = 1000*input_cm_min
let input_cm_high = 1000*input_cm_max
let vcmi_level = 1000*vcmi_avg

* order at the boundary into the first cyclic step of conversion 1 (phase 35 is a P2 phase):
* the old phase ends, CLKO rises and the mode changes, STB fires, the next phase starts
let from = t0_c + 84*tphase_c - 5e-9
let to = t0_c + 84*tphase_c + 40e-9
meas tran t_old_end when v(xdut.p2)=$&half fall=1 from=$&from to=$&to
meas tran t_clko when v(xdut.clko)=$&half rise=1 from=$&from to=$&to
meas tran t_mode when v(xdut.cyc)=$&half rise=1 from=$&from to=$&to
meas tran t_strobe when v(xdut.stb)=$&half rise=1 from=$&from to=$&to
meas tran t_new_start when v(xdut.p1e)=$&half rise=1 from=$&from to=$&to
let clko_lead = 1e9*(t_strobe - t_clko)
let gap_a = t_clko - t_old_end
let gap_b = t_mode - t_old_end
let gap_c = t_strobe - t_mode
let gap_d = t_new_start - t_strobe
let first = (gap_a lt gap_b)*gap_a + (gap_a ge gap_b)*gap_b
let second = (gap_c lt gap_d)*gap_c + (gap_c ge gap_d)*gap_d
let order = 1e9*((first lt second)*first + (first ge second)*second)

echo "vin1 = -0.45"
echo "vin2 = -0.3"
echo "vin3 = -0.15"
echo "vin4 = 0"
echo "vin5 = 0.15"
echo "vin6 = 0.3"
echo "vin7 = 0.45"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"
echo "code7 = $&code7"
echo "power_uw = $&power"
echo "out_cm_error_mv = $&cm_error"
echo "ota_input_cm_low_mv = $&input_cm_low"
echo "ota_input_cm_high_mv = $&input_cm_high"
echo "vcmi_mv = $&vcmi_level"
echo "clko_lead_ns = $&clko_lead"
echo "order_margin_ns = $&order"
* ngspice CPU seconds of the run. rusage reports wall-clock time in this ngspice build, so
* they come from the kernel's account of the process (utime and stime in /proc, 100 ticks a
* second). $d passes a dollar sign to the shell, which the control language would expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.1f | xargs echo cpu_s \=
.endc
.end
