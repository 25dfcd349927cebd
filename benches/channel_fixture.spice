* Channel testbench fixture: supply ramp, chip reference, clock, reset and sensor
.include $ROOT/spice/channel.spice

* phase 0 of the first conversion starts at t0, two CLKO edges after the reset release
.param tphase=406.9n tramp=2u tclk=1u nreset=10
.param t0={tclk + (nreset + 2)*tphase}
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

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
Rclk clk_s clk 200
Vrst rst_n 0 pwl(0 0 {tclk + nreset*tphase + 50n} 0 {tclk + nreset*tphase + 52n} {vdd})

* sensor: each side through 20k with 2p to ground, driven from inp_s and inn_s
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p

* Simulator breakpoints every 0.5 ns from 1 ns before each clock edge to 16 ns after it, then
* every 1 ns to 20 ns, which covers CLKO, the strobe and the comparators' regeneration at
* every corner. The edges that the clock generator and the comparators make inside the
* channel are marked by no source, and a large step that runs into one stops ngspice with
* 'timestep too small'. This source drives only its resistor, so the circuit is untouched.
Vgrid grid 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 16.5n 1 17n 0 18n 1 19n 0 20n 1 21n 0 22n 1 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k

Xdut vdd 0 inp inn vrefp vrefn vcm clk rst_n valid
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 channel

* code word read-out, an unsigned value in volts
Bword word 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9) + 1024*v(code10) + 2048*v(code11))/{vdd}

* Step control for the whole channel, held to runs with gear and reltol 1e-4 at every
* corner (doc/design_notes.rst)
.option method=trap chgtol=3e-14 reltol=5e-4
.csparam vdd_c={vdd}
.csparam tramp_c={tramp}
.csparam vcm_c={vcm}
