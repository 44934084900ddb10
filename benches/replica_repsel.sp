replica_repsel testbench: replica current into cal through the search's branch changes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dalsine_bias.spice
.include ../spice/dalsine_replica.spice

.param vdd=1.8
.param clock_to_output=0.3n

* supply, reference, bias at fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* cal held at vpre; vmeas carries the replica current
ehold HOLD 0 VPRE 0 1
vmeas CAL HOLD 0
xrep VDD 0 VBN VBC VPRE VDD REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL dalsine_replica

* repsel as the logic drives it: 16 wait cycles on branch 0 from the rising edge at 10 ns, then 9 cycles
* a cell in the order 0, 15, 1, 14, ..., so branch b is selected at 330 + 360b ns; 100 ps edges through 2 kohm
* the dc sources select one branch for the operating points and are zero in the transient
.param t0={330n+clock_to_output}
vsel0 RS0 DC0 PWL(0 {vdd} {t0+360n} {vdd} {t0+360.1n} 0)
vsel1 RS1 DC1 PWL(0 0 {t0+360n} 0 {t0+360.1n} {vdd} {t0+720n} {vdd} {t0+720.1n} 0)
vsel2 RS2 DC2 PWL(0 0 {t0+720n} 0 {t0+720.1n} {vdd} {t0+1080n} {vdd} {t0+1080.1n} 0)
vsel3 RS3 DC3 PWL(0 0 {t0+1080n} 0 {t0+1080.1n} {vdd} {t0+1440n} {vdd} {t0+1440.1n} 0)
vsel4 RS4 DC4 PWL(0 0 {t0+1440n} 0 {t0+1440.1n} {vdd} {t0+1800n} {vdd} {t0+1800.1n} 0)
vsel5 RS5 DC5 PWL(0 0 {t0+1800n} 0 {t0+1800.1n} {vdd} {t0+2160n} {vdd} {t0+2160.1n} 0)
vsel6 RS6 DC6 PWL(0 0 {t0+2160n} 0 {t0+2160.1n} {vdd} {t0+2520n} {vdd} {t0+2520.1n} 0)
vsel7 RS7 DC7 PWL(0 0 {t0+2520n} 0 {t0+2520.1n} {vdd})
vdc0 DC0 0 0
vdc1 DC1 0 0
vdc2 DC2 0 0
vdc3 DC3 0 0
vdc4 DC4 0 0
vdc5 DC5 0 0
vdc6 DC6 0 0
vdc7 DC7 0 0
rrs0 RS0 REPSEL0 2k
rrs1 RS1 REPSEL1 2k
rrs2 RS2 REPSEL2 2k
rrs3 RS3 REPSEL3 2k
rrs4 RS4 REPSEL4 2k
rrs5 RS5 REPSEL5 2k
rrs6 RS6 REPSEL6 2k
rrs7 RS7 REPSEL7 2k

.control
set num_threads=1
option reltol=1e-4
op
set rail = "$&v(vdd)"
destroy
setplot const
let supply = $rail
let reference = vector(8) * 0

* dc current of each branch into cal; branch 0 is on at time zero, so its pwl is cancelled for the others
foreach branch 0 1 2 3 4 5 6 7
  if $branch > 0
    alter vdc0 dc = -$&supply
    alter vdc$branch dc = $&supply
  end
  op
  set result = "$&i(vmeas)"
  destroy
  setplot const
  let reference[$branch] = $result
  alter vdc0 dc = 0
  alter vdc$branch dc = 0
end

* the search's transient; four integration windows a cell, 30 to 50 ns after its cycle 0 starts and every 40 ns
tran 1n 3220n
let worst = vector(8) * 0
let slot = 0
while slot < 16
  let branch = floor(slot / 2)
  let comparison = 0
  while comparison < 4
    let start = 330n + 180n * slot + 30n + 40n * comparison
    let stop = start + 20n
    let window = -1
    meas tran window avg i(vmeas) from=$&start to=$&stop
    if window < 0
      echo "error: window current not measured"
      quit 1
    end
    let deviation = abs(window - const.reference[branch])
    if deviation > worst[branch]
      let worst[branch] = deviation
    end
    let comparison = comparison + 1
  end
  let slot = slot + 1
end

foreach branch 0 1 2 3 4 5 6 7
  let dc = const.reference[$branch] * 1e6
  let error = worst[$branch] * 1e9
  echo "branch{$branch}_dc_ua = $&dc"
  echo "branch{$branch}_window_error_na = $&error"
end
.endc
.end
