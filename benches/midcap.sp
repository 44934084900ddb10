dalsine midcap: effective capacitance of MID by ac, cells 0, 7 and 15 selected

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc

.param code=8
* sub-step of every selected cell (make midcap runs 0, 8 and 15 at three corners)
.param substep=8
.csparam substep={substep}

* supply, reference
vdd VDD 0 {vdd}
iref VDD IREF 100u

* static levels through 50 ohm: retiming latches held open, comparator idle, cal switches off,
* trims at code 8, fs at 160
vhigh HIGHS 0 {vdd}
rhigh HIGHS HIGH 50
vlow LOWS 0 0
rlow LOWS LOW 50

* decoded code from the bench parameter, as the logic registers it
va0 A0 0 {floor(code/16) > 0 ? vdd : 0}
va1 A1 0 {floor(code/16) > 1 ? vdd : 0}
va2 A2 0 {floor(code/16) > 2 ? vdd : 0}
va3 A3 0 {floor(code/16) > 3 ? vdd : 0}
va4 A4 0 {floor(code/16) > 4 ? vdd : 0}
va5 A5 0 {floor(code/16) > 5 ? vdd : 0}
va6 A6 0 {floor(code/16) > 6 ? vdd : 0}
va7 A7 0 {floor(code/16) > 7 ? vdd : 0}
va8 A8 0 {floor(code/16) > 8 ? vdd : 0}
va9 A9 0 {floor(code/16) > 9 ? vdd : 0}
va10 A10 0 {floor(code/16) > 10 ? vdd : 0}
va11 A11 0 {floor(code/16) > 11 ? vdd : 0}
va12 A12 0 {floor(code/16) > 12 ? vdd : 0}
va13 A13 0 {floor(code/16) > 13 ? vdd : 0}
va14 A14 0 {floor(code/16) > 14 ? vdd : 0}
va15 A15 0 {floor(code/16) > 15 ? vdd : 0}
vm0 M0 0 {floor(code/16) == 0 ? vdd : 0}
vm1 M1 0 {floor(code/16) == 1 ? vdd : 0}
vm2 M2 0 {floor(code/16) == 2 ? vdd : 0}
vm3 M3 0 {floor(code/16) == 3 ? vdd : 0}
vm4 M4 0 {floor(code/16) == 4 ? vdd : 0}
vm5 M5 0 {floor(code/16) == 5 ? vdd : 0}
vm6 M6 0 {floor(code/16) == 6 ? vdd : 0}
vm7 M7 0 {floor(code/16) == 7 ? vdd : 0}
vm8 M8 0 {floor(code/16) == 8 ? vdd : 0}
vm9 M9 0 {floor(code/16) == 9 ? vdd : 0}
vm10 M10 0 {floor(code/16) == 10 ? vdd : 0}
vm11 M11 0 {floor(code/16) == 11 ? vdd : 0}
vm12 M12 0 {floor(code/16) == 12 ? vdd : 0}
vm13 M13 0 {floor(code/16) == 13 ? vdd : 0}
vm14 M14 0 {floor(code/16) == 14 ? vdd : 0}
vm15 M15 0 {floor(code/16) == 15 ? vdd : 0}
vl0 L0 0 {code - 16*floor(code/16) > 0 ? vdd : 0}
vl1 L1 0 {code - 16*floor(code/16) > 1 ? vdd : 0}
vl2 L2 0 {code - 16*floor(code/16) > 2 ? vdd : 0}
vl3 L3 0 {code - 16*floor(code/16) > 3 ? vdd : 0}
vl4 L4 0 {code - 16*floor(code/16) > 4 ? vdd : 0}
vl5 L5 0 {code - 16*floor(code/16) > 5 ? vdd : 0}
vl6 L6 0 {code - 16*floor(code/16) > 6 ? vdd : 0}
vl7 L7 0 {code - 16*floor(code/16) > 7 ? vdd : 0}
vl8 L8 0 {code - 16*floor(code/16) > 8 ? vdd : 0}
vl9 L9 0 {code - 16*floor(code/16) > 9 ? vdd : 0}
vl10 L10 0 {code - 16*floor(code/16) > 10 ? vdd : 0}
vl11 L11 0 {code - 16*floor(code/16) > 11 ? vdd : 0}
vl12 L12 0 {code - 16*floor(code/16) > 12 ? vdd : 0}
vl13 L13 0 {code - 16*floor(code/16) > 13 ? vdd : 0}
vl14 L14 0 {code - 16*floor(code/16) > 14 ? vdd : 0}
vl15 L15 0 {code - 16*floor(code/16) > 15 ? vdd : 0}

xdut VDD 0 OUT OUTB IREF HIGH LOW LOW CMP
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

* outputs into the load
xloadp OUT FARP VDD dalsine_load
xloadn OUTB FARN VDD dalsine_load

* unit ac current into mid, open at dc; the admittance at mid is then 1/v(mid)
iprobe 0 xdut.mid dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each selected cell at the sub-step: operating level of mid, then its admittance over a decade each
* side of 20 mhz
foreach cell 0 7 15
  let code_value = $cell*16 + substep
  alterparam code = $&code_value
  reset
  op
  let level = v(xdut.mid)
  set mid_level = "$&level"
  ac dec 10 2meg 200meg
  let vreal = real(v(xdut.mid))
  let vimag = imag(v(xdut.mid))
  let vmid = $mid_level + 0*real(frequency)
  wrdata midcap_cell{$cell}.txt vreal vimag vmid
end
rusage all
.endc
.end
