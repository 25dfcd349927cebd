* clockgen_order: edge order at the phase boundaries of the clock generator in its channel load

.param tphase=406.9n tramp=1u tclk=2u
.param vcm={vdd/2} vin=0.2
* phases 0 and 1 reset, counting from phase 2, boundaries 6 to 9 measured
.param tres={tclk + 2*tphase}
.param tstop={tclk + 9*tphase + 60n}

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

* clock
Vclk clk_s 0 pulse(0 {vdd} {tclk} 2n 2n {tphase - 2n} {2*tphase})
Rclk clk_s clk 200
Xdut clk p1 p1b p2 p2b p1e p1eb p2e p2eb stb clko vdd 0 clockgen

* clock pin of the sequencer, which the bridge stands for in the channel (estimate)
XCclko clko 0 cparasitic C=5f

* modes change in the gap, 5 ns after the clock edge
Vres res_s 0 pwl(0 0 {tramp} {vdd} {tres + 5n} {vdd} {tres + 6n} 0)
Vcnt cnt_s 0 pwl(0 0 {tres + 5n} 0 {tres + 6n} {vdd})
Rres res_s res 1k
Rcnt cnt_s cnt 1k

* sensor
Vinp inp_s 0 pwl(0 0 {tramp} {vcm + vin/2})
Vinn inn_s 0 pwl(0 0 {tramp} {vcm - vin/2})
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 2p
Cinn inn 0 2p

* integrator and both comparators, deciding on the core's outputs as in the channel
Xcore vdd 0 inp inn vrefp vrefn vcm vcmi ibota outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
+ res cnt 0 0 dh dhb dl dlb integrator_core
Xhigh vdd 0 outp outn vrefp vrefn stb dh dhb comparator
Xlow vdd 0 outp outn vrefn vrefp stb dl dlb comparator

* Simulator breakpoints for the 15 ns after each clock edge, as in the channel fixture.
* The source drives only its resistor.
Vgrid grid 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 20n 0 {tphase} 0) r=0 td={tclk - 1n}
Rgrid grid 0 1k

.save v(p1) v(p2) v(p1e) v(p2e) v(stb) v(clko)
.tran 10n {tstop} 0 50n

.csparam tclk_c={tclk}
.csparam tphase_c={tphase}
.csparam half={vdd/2}

.control
run

* Each boundary is read from its clock edge to 40 ns later. Boundaries 6 and 8 start
* on a rising clock (P2 to P1), 7 and 9 on a falling clock (P1 to P2).
let from = tclk_c + 6*tphase_c
let to = from + 40e-9
meas tran early6 when v(p2e)=$&half fall=1 from=$&from to=$&to
meas tran old6 when v(p2)=$&half fall=1 from=$&from to=$&to
meas tran clko6 when v(clko)=$&half rise=1 from=$&from to=$&to
meas tran stbfall6 when v(stb)=$&half fall=1 from=$&from to=$&to
meas tran stb6 when v(stb)=$&half rise=1 from=$&from to=$&to
meas tran new6 when v(p1e)=$&half rise=1 from=$&from to=$&to

let from = tclk_c + 7*tphase_c
let to = from + 40e-9
meas tran early7 when v(p1e)=$&half fall=1 from=$&from to=$&to
meas tran old7 when v(p1)=$&half fall=1 from=$&from to=$&to
meas tran clko7 when v(clko)=$&half rise=1 from=$&from to=$&to
meas tran stbfall7 when v(stb)=$&half fall=1 from=$&from to=$&to
meas tran stb7 when v(stb)=$&half rise=1 from=$&from to=$&to
meas tran new7 when v(p2e)=$&half rise=1 from=$&from to=$&to

let from = tclk_c + 8*tphase_c
let to = from + 40e-9
meas tran early8 when v(p2e)=$&half fall=1 from=$&from to=$&to
meas tran old8 when v(p2)=$&half fall=1 from=$&from to=$&to
meas tran clko8 when v(clko)=$&half rise=1 from=$&from to=$&to
meas tran stbfall8 when v(stb)=$&half fall=1 from=$&from to=$&to
meas tran stb8 when v(stb)=$&half rise=1 from=$&from to=$&to
meas tran new8 when v(p1e)=$&half rise=1 from=$&from to=$&to

let from = tclk_c + 9*tphase_c
let to = from + 40e-9
meas tran early9 when v(p1e)=$&half fall=1 from=$&from to=$&to
meas tran old9 when v(p1)=$&half fall=1 from=$&from to=$&to
meas tran clko9 when v(clko)=$&half rise=1 from=$&from to=$&to
meas tran stbfall9 when v(stb)=$&half fall=1 from=$&from to=$&to
meas tran stb9 when v(stb)=$&half rise=1 from=$&from to=$&to
meas tran new9 when v(p2e)=$&half rise=1 from=$&from to=$&to

* intervals of every boundary in ns, then the worst of the four
let gap = vector(4)
let gap[0] = 1e9*(new6 - old6)
let gap[1] = 1e9*(new7 - old7)
let gap[2] = 1e9*(new8 - old8)
let gap[3] = 1e9*(new9 - old9)
let lead = vector(4)
let lead[0] = 1e9*(old6 - early6)
let lead[1] = 1e9*(old7 - early7)
let lead[2] = 1e9*(old8 - early8)
let lead[3] = 1e9*(old9 - early9)
let clko_lead = vector(4)
let clko_lead[0] = 1e9*(stb6 - clko6)
let clko_lead[1] = 1e9*(stb7 - clko7)
let clko_lead[2] = 1e9*(stb8 - clko8)
let clko_lead[3] = 1e9*(stb9 - clko9)
let reset = vector(4)
let reset[0] = 1e9*(stb6 - stbfall6)
let reset[1] = 1e9*(stb7 - stbfall7)
let reset[2] = 1e9*(stb8 - stbfall8)
let reset[3] = 1e9*(stb9 - stbfall9)

* order: old phase off, CLKO rises, STB rises, next early phase rises
let order = vector(12)
let order[0] = 1e9*(clko6 - old6)
let order[1] = 1e9*(stb6 - clko6)
let order[2] = 1e9*(new6 - stb6)
let order[3] = 1e9*(clko7 - old7)
let order[4] = 1e9*(stb7 - clko7)
let order[5] = 1e9*(new7 - stb7)
let order[6] = 1e9*(clko8 - old8)
let order[7] = 1e9*(stb8 - clko8)
let order[8] = 1e9*(new8 - stb8)
let order[9] = 1e9*(clko9 - old9)
let order[10] = 1e9*(stb9 - clko9)
let order[11] = 1e9*(new9 - stb9)

let gap_min = minimum(gap)
let gap_max = maximum(gap)
let lead_min = minimum(lead)
let clko_min = minimum(clko_lead)
let reset_min = minimum(reset)
let order_min = minimum(order)
echo "gap_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "early_lead_ns = $&lead_min"
echo "clko_lead_ns = $&clko_min"
echo "order_margin_ns = $&order_min"
echo "strobe_reset_ns = $&reset_min"

* This ngspice build times its runs with clock_gettime, so every line of rusage is
* wall-clock time. CPU seconds come from the kernel's account of the ngspice process
* instead: utime and stime in /proc, at 100 ticks a second. $d stands for a literal
* dollar sign, which the control language would otherwise expand.
set d = $
shell echo
shell xargs -n1 -a /proc/$d{PPID}/stat | sed -n -e 14p -e 15p | paste -s -d+ | bc | numfmt --to-unit=100 --format=%.2f | xargs echo cpu_s \=
.endc
.end
