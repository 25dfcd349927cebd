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
.tran 5n {tstop} 0 20n

.meas tran word1 find v(word) at={t0 + 97*tphase}
.meas tran word2 find v(word) at={t0 + 145*tphase}
.meas tran word3 find v(word) at={t0 + 193*tphase}
.meas tran word4 find v(word) at={t0 + 241*tphase}
.meas tran word5 find v(word) at={t0 + 289*tphase}
.meas tran word6 find v(word) at={t0 + 337*tphase}
.meas tran word7 find v(word) at={t0 + 385*tphase}
.meas tran valid7 find v(valid) at={t0 + 385*tphase}
.meas tran idd avg i(vdd) from={t0 + 48*tphase} to={t0 + 384*tphase}
.meas tran irefp avg i(vrefp) from={t0 + 48*tphase} to={t0 + 384*tphase}
.meas tran irefn avg i(vrefn) from={t0 + 48*tphase} to={t0 + 384*tphase}
.meas tran icm avg i(vcm) from={t0 + 48*tphase} to={t0 + 384*tphase}
.meas tran outcm avg par('(v(xdut.outp) + v(xdut.outn))/2') from={t0 + 200*tphase} to={t0 + 212*tphase}

.control
run
let code1 = word1 - 4096*(word1 gt 2047.5)
let code2 = word2 - 4096*(word2 gt 2047.5)
let code3 = word3 - 4096*(word3 gt 2047.5)
let code4 = word4 - 4096*(word4 gt 2047.5)
let code5 = word5 - 4096*(word5 gt 2047.5)
let code6 = word6 - 4096*(word6 gt 2047.5)
let code7 = word7 - 4096*(word7 gt 2047.5)
let power = -1e6*(vdd_c*idd + (vcm_c + 0.25)*irefp + (vcm_c - 0.25)*irefn + vcm_c*icm)
let cm_error = 1000*(outcm - vcm_c)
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
.endc
.end
