dalsine midop: every cell on OUT, MID and OUTB at DC, the MID switch's saturation and the charge of each X node

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc

* code 16 k + 8 selects cell k; k = -1 puts every cell on outb and k = 16 every cell on out
.param code=8

* 1 for a run on the schematic array (--schematic), whose source nodes and devices keep their names
.param schematic_array=0
.csparam schematic_array={schematic_array}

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

* unit ac currents into the x nodes, open at dc, one switched on at a time
ix0 0 xdut.x0 dc 0 ac 0
ix1 0 xdut.x1 dc 0 ac 0
ix2 0 xdut.x2 dc 0 ac 0
ix3 0 xdut.x3 dc 0 ac 0
ix4 0 xdut.x4 dc 0 ac 0
ix5 0 xdut.x5 dc 0 ac 0
ix6 0 xdut.x6 dc 0 ac 0
ix7 0 xdut.x7 dc 0 ac 0
ix8 0 xdut.x8 dc 0 ac 0
ix9 0 xdut.x9 dc 0 ac 0
ix10 0 xdut.x10 dc 0 ac 0
ix11 0 xdut.x11 dc 0 ac 0
ix12 0 xdut.x12 dc 0 ac 0
ix13 0 xdut.x13 dc 0 ac 0
ix14 0 xdut.x14 dc 0 ac 0
ix15 0 xdut.x15 dc 0 ac 0

.control
set num_threads=1
option klu

* operating points: the selected cell's mid switch, then x and the source node of every cell
foreach state -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let code_value = 16*$state + 8
  alterparam code = $&code_value
  reset
  op
  let mid = v(xdut.mid)
  let out = v(out)
  let outb = v(outb)
  echo midop state $state mid $&mid out $&out outb $&outb
  if ($state >= 0) & ($state <= 15)
    let vds = @m.xdut.xsteering.xsteer{$state}.xsm.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xsteering.xsteer{$state}.xsm.msky130_fd_pr__nfet_01v8[vdsat]
    echo midop switch $state vds $&vds vdsat $&vdsat
  end
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let x = v(xdut.x{$cell})
    if schematic_array
      let s = v(xdut.xarray.xc{$cell}.s)
      let cascode_vds = @m.xdut.xarray.xc{$cell}.xk.msky130_fd_pr__nfet_01v8[vds]
      let cascode_vdsat = @m.xdut.xarray.xc{$cell}.xk.msky130_fd_pr__nfet_01v8[vdsat]
      let source_vds = @m.xdut.xarray.xc{$cell}.xm.msky130_fd_pr__nfet_01v8[vds]
      let source_vdsat = @m.xdut.xarray.xc{$cell}.xm.msky130_fd_pr__nfet_01v8[vdsat]
      echo midop cell $cell x $&x s $&s cascode $&cascode_vds $&cascode_vdsat source $&source_vds $&source_vdsat
    else
      let s = v(xdut.xarray.xc{$cell}_s)
      echo midop cell $cell x $&x s $&s
    end
  end
end

* x admittance with every cell on outb, from 100 to 400 mhz; lower down the switches' gm hides the
* capacitance below the solver's precision
if not schematic_array
  alterparam code = -8
  reset
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter ix{$cell} ac = 1
    ac lin 7 100meg 400meg
    let vreal = real(v(xdut.x{$cell}))
    let vimag = imag(v(xdut.x{$cell}))
    echo midop ac $cell frequency $&frequency
    echo midop ac $cell real $&vreal
    echo midop ac $cell imag $&vimag
    alter ix{$cell} ac = 0
  end
end
rusage all
.endc
.end
