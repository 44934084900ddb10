cmp_search timing around a behavioural comparator with known trip points after a 0 and after a 1
.param vdd=1.8
.param balance=2u
.param after_zero=60n
.param after_one=-140n

vdd VDD 0 {vdd}

* the bench current, as a voltage in microamps
vbench 0 IB 0
hsense SENSE 0 vbench 1e6

* decides at each strobe, 22 + 40k ns, against balance and the trip point of the decision it holds,
* and passes the decision on to cmp 4 ns later
bdecide DECIDE 0 V = v(SENSE) > 1e6 * ({balance} + (v(CMP) > {vdd / 2} ? {after_one} : {after_zero})) ? {vdd} : 0
vstrobe STROBE 0 PULSE(0 1 21.5n 0.1n 0.1n 0.5n 40n)
vpass PASS 0 PULSE(0 1 25.5n 0.1n 0.1n 0.5n 40n)
sstrobe DECIDE HELD STROBE 0 switch
chold HELD 0 1p
bbuffer HELDB 0 V = v(HELD)
spass HELDB CMP PASS 0 switch
ccmp CMP 0 1p
.model switch sw(vt=0.5 ron=10 roff=1e15)

.control
set num_threads=1
let balance = 2e-6
let search_window = 0.4e-6
let search_steps = 6
.endc

.include $ROOT/benches/cmp_search.inc

.control
let zero_na = trip_zero * 1e9
let one_na = trip_one * 1e9
let worst_na = trip_worst * 1e9
echo "trip_after_zero_na = $&zero_na"
echo "trip_after_one_na = $&one_na"
echo "trip_worst_na = $&worst_na"
echo "comparisons = $&comparisons"
.endc
.end
