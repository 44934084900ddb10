* the search's timing around the comparator xcmp, its cal clock on CLK_CAL and its bench current drawn
* from IB; the deck sets balance, search_window and search_steps before this file's control block, and
* reads trip_zero, trip_one, trip_worst and comparisons after it

* calibration clock through 50 ohm, 100 ps edges; it starts in the high phase that precharges cal,
* and comparison k integrates from the falling edge at 2 + 40k ns and strobes at the next one
vclk CLKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
rclk CLKS CLK_CAL 50

* pre and stb as the search drives them, changing 0.4 ns after each rising edge, one comparison every
* two cycles; the deck starts the comparator holding the pre = 1 of the phase before time zero
vpre PRES 0 PULSE(0 {vdd} 12.4n 100p 100p 19.9n 40n)
vstb STBS 0 PULSE({vdd} 0 12.4n 100p 100p 19.9n 40n)
rpre PRES PRE 2k
rstb STBS STB 2k
cpre PRE 0 5f
cstb STB 0 5f

* bench current: ga carries the even comparisons and gb the odd ones, each stepping 0.4 ns after the
* rising edge at which the logic reads the comparison before, as a trim code does
vua UA 0 PULSE(1 0 32.4n 1n 1n 39n 80n)
vub UB 0 PULSE(0 1 32.4n 1n 1n 39n 80n)
ga IB 0 UA 0 0
gb IB 0 UB 0 0

.control
* trip points after a 0 and after a 1: two bisections over balance +- search_window in one transient,
* each comparison serving the bisection of the decision before it; a comparison at two windows from
* balance puts the comparator on the side whose bisection is not done
let big = 2 * search_window
let low0 = balance - search_window
let high0 = balance + search_window
let low1 = low0
let high1 = high0
let done0 = 0
let done1 = 0
let slot = 0
let side = 2
let expect = 1
let value = balance + big
alter ga gain = $&value
let read = 31.5e-9
let last_slot = 3 * search_steps + 2
let stop_time = 40e-9 * (last_slot + 1)
save v(cmp) v(vdd) v(ckc)
stop when time > $&read
tran 1n $&stop_time 0 2n
let searching = 1
while searching
  let last = length(v(cmp)) - 1
  let level = v(cmp)[last] / v(vdd)[0]
  let one = level gt 0.5
  if side = 0
    if one
      let high0 = (low0 + high0) / 2
    else
      let low0 = (low0 + high0) / 2
    end
    let done0 = done0 + 1
  end
  if side = 1
    if one
      let high1 = (low1 + high1) / 2
    else
      let low1 = (low1 + high1) / 2
    end
    let done1 = done1 + 1
  end
  if side = 2
    if one ne expect
      echo "error: a comparison two search windows from balance decided wrong"
      quit 1
    end
  end

  let finished = (done0 ge search_steps) and (done1 ge search_steps)
  if finished
    let searching = 0
  else
    if slot ge last_slot
      echo "error: search not finished in its comparisons"
      quit 1
    end
    if one
      if done1 lt search_steps
        let side = 1
        let value = (low1 + high1) / 2
      else
        let side = 2
        let expect = 0
        let value = balance - big
      end
    else
      if done0 lt search_steps
        let side = 0
        let value = (low0 + high0) / 2
      else
        let side = 2
        let expect = 1
        let value = balance + big
      end
    end

    * the next comparison's source is idle until its window opens, so it changes without a step
    let slot = slot + 1
    if slot - 2 * floor(slot / 2)
      alter gb gain = $&value
    else
      alter ga gain = $&value
    end
    let read = read + 40e-9
    delete all
    stop when time > $&read
    resume
  end
end

* a trip point at either end of the window is not a measurement
let edge = search_window * (1 - 1.5 / 2^search_steps)
let trip_zero = (low0 + high0) / 2 - balance
let trip_one = (low1 + high1) / 2 - balance
if abs(trip_zero) gt edge
  echo "error: trip point after a 0 at the end of the search window"
  quit 1
end
if abs(trip_one) gt edge
  echo "error: trip point after a 1 at the end of the search window"
  quit 1
end
let trip_worst = abs(trip_zero)
if abs(trip_one) gt trip_worst
  let trip_worst = abs(trip_one)
end
let comparisons = slot + 1
.endc
