dalsine substep: every code held until settled, interpolated sub-steps

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/substep_codes.inc

* supply, reference
vdd VDD 0 {vdd}
iref VDD IREF 100u

* static levels: retiming latches held open, comparator idle, trims at code 8, fs at 160
* with no clock the only events are the code steps, so the run is the dc transfer read code by code
vhigh HIGH 0 {vdd}
vlow LOW 0 0

xdut VDD 0 OUTI OUTBI IREF HIGH LOW LOW CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ HIGH LOW HIGH LOW LOW LOW LOW LOW LOW LOW LOW dalsine_datapath
ccmp CMP 0 5f

* output currents into the load
viout OUTI OUT 0
vioutb OUTBI OUTB 0
* the row is a dc figure, and at dc the line is a wire: each output sees its pad and both 50 ohm
* terminations; the line's ringing after every code change was most of the run's time points
cpadp OUT 0 1p
rnearp OUT VDD 50
rfarp OUT VDD 50
cpadn OUTB 0 1p
rnearn OUTB VDD 50
rfarn OUTB VDD 50

.control
set num_threads=1
* no co-simulation here, so the klu solver is safe
option klu
* gear, since the trapezoidal rule leaves the pad's 25 ps pole ringing point to point once the
* step reaches its 2 ns limit, 14 ua peak to peak on the output current
option method=gear
save i(viout) i(vioutb)
tran 1n 2.57u 0 2n
let last = time[length(time) - 1]
if last < 2.57u
  echo "error: transient stopped at $&last s"
  quit 1
end

* each code read 9.5 ns after its own step, 0.5 ns before the next; a failed meas leaves its old
* value or zero, so each starts from 1 a and both fail
let iout_code = vector(256)
let ioutb_code = vector(256)
let code = 0
while code < 256
  let at = 10.8n + code*10n
  let iout_at = 1
  let ioutb_at = 1
  meas tran iout_at find i(viout) at=$&at
  meas tran ioutb_at find i(vioutb) at=$&at
  if iout_at = 1 | ioutb_at = 1 | iout_at = 0 | ioutb_at = 0
    echo "error: output current not measured at code $&code"
    quit 1
  end
  let iout_code[code] = -iout_at
  let ioutb_code[code] = -ioutb_at
  let code = code + 1
end

setplot new
let code = vector(256)
let iout = tran1.iout_code
let ioutb = tran1.ioutb_code
set wr_singlescale
set wr_vecnames
wrdata substep.txt iout ioutb
rusage all
.endc
.end
