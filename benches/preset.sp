Hoysel preset bench: settling of loop_cap at code 7 to each preset level, the level left on C1 at release, and the off leakage

* SELECT DRIVERS
.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* PRESET INTO C1
* loop_cap at code 0 (band at vss) or 7 (band at vdd), pump 1 resting in hold and the bias generator running, as in pll_core.
* The preset's supply passes a 0 V meter so that its current while on can be read.
.subckt bench_preset sel0_source sel1_source vctrl band vdd vss
xsel0 sel0_source sel0 vdd vss bench_inverter
xsel1 sel1_source sel1 vdd vss bench_inverter
vmeter vdd preset_vdd 0
xpreset sel0 sel1 vctrl preset_vdd vss preset
xcap vctrl band band band vdd vss loop_cap
xpump vss vdd vss vdd vctrl vctrl vbn vdd vdd vss charge_pump
xbias vctrl vss vbn vbp vdd vss bias_gen
.ends bench_preset

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* SELECT SOURCES
* Each select input is inverted once by the bench driver, so a source that falls at 2 ns
* turns its select on and a source held at vdd keeps it off.
vstay stay 0 {vdd}
vstep step 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vpulse pulse 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 200n 0 200.1n {vdd})

* SETTLING FROM THE CLAMP FLOOR AND FROM THE FAR SIDE OF THE WINDOW
* The starts from the far side are released at 200 ns and give the released level at code 7.
xmiddle_floor step stay middle_floor vdd vdd vss bench_preset
xmiddle_far pulse stay middle_far vdd vdd vss bench_preset
xfast_floor stay step fast_floor vdd vdd vss bench_preset
xfast_far stay pulse fast_far vdd vdd vss bench_preset
xslow_floor step step slow_floor vdd vdd vss bench_preset
xslow_far pulse pulse slow_far vdd vdd vss bench_preset
.ic v(middle_floor)=0.40 v(middle_far)={vdd-0.55}
.ic v(fast_floor)=0.40 v(fast_far)={vdd-0.55}
.ic v(slow_floor)=0.40 v(slow_far)=0.55

* RELEASE AT CODE 0
xmiddle_code0 pulse stay middle_code0 vss vdd vss bench_preset
xfast_code0 stay pulse fast_code0 vss vdd vss bench_preset
xslow_code0 pulse pulse slow_code0 vss vdd vss bench_preset
.ic v(middle_code0)={vdd/2} v(fast_code0)={vdd/3} v(slow_code0)={2*vdd/3}

* The switched plates float at code 0, and the operating point needs a guess for them.
.nodeset v(xmiddle_code0.xcap.plate0)={vdd} v(xmiddle_code0.xcap.plate1)={vdd} v(xmiddle_code0.xcap.plate2)={vdd}
.nodeset v(xfast_code0.xcap.plate0)={vdd} v(xfast_code0.xcap.plate1)={vdd} v(xfast_code0.xcap.plate2)={vdd}
.nodeset v(xslow_code0.xcap.plate0)={vdd} v(xslow_code0.xcap.plate1)={vdd} v(xslow_code0.xcap.plate2)={vdd}

* OFF LEAKAGE
* The off preset's vctrl pin is held at vdd/2 through a 0 V meter, and its supply passes another.
xleak_sel0 stay leak_sel0 vdd vss bench_inverter
xleak_sel1 stay leak_sel1 vdd vss bench_inverter
xleak leak_sel0 leak_sel1 leak_pin leak_vdd vss preset
vleak_supply vdd leak_vdd 0
vleak_meter leak_held leak_pin 0
vleak_held leak_held 0 {vdd/2}

* The operating point needs more than the default 100 iterations with the code-0 starts.
.option method=trap reltol=1e-4 itl1=500
.tran 0.1n 300n 0 0.5n

.control
set num_threads=1
run

* STARTS KEPT
* ngspice drops every .ic when its operating point fails and it falls back to a transient start,
* so the bench stops without figures then.
let starts_kept = (abs(v(middle_floor)[0] - 0.40) lt 0.01) * (abs(v(slow_far)[0] - 0.55) lt 0.01)
let starts_kept = starts_kept * (abs(v(middle_code0)[0] - 0.5*v(vdd)[0]) lt 0.01)
if starts_kept eq 0
  echo "preset bench: the operating point failed and the .ic starts were dropped"
  quit 1
end

* EDGE OF THE SELECT AT THE CELL
let half = 0.5*v(vdd)[0]
meas tran select_edge when v(xfast_floor.sel1)=$&half rise=1

* SETTLED LEVEL AND LAST TIME OUTSIDE 5 MV
* The far starts are judged before their release, against the level of the start from the floor.
let last = length(time) - 1
let band = 0.005
let level_middle_floor = v(middle_floor)[last]
let level_fast_floor = v(fast_floor)[last]
let level_slow_floor = v(slow_floor)[last]
let level_middle_far = level_middle_floor
let level_fast_far = level_fast_floor
let level_slow_far = level_slow_floor
let held = time lt 200e-9
foreach name middle_floor middle_far fast_floor fast_far slow_floor slow_far
  let outside = (abs(v($name) - level_$name) gt band) * held
  let cycles_$name = (vecmax(time*outside) - select_edge)/10e-9
end

let preset_middle_cycles = cycles_middle_floor + 0
if cycles_middle_far gt preset_middle_cycles
  let preset_middle_cycles = cycles_middle_far + 0
end
let preset_fast_cycles = cycles_fast_floor + 0
if cycles_fast_far gt preset_fast_cycles
  let preset_fast_cycles = cycles_fast_far + 0
end
let preset_slow_cycles = cycles_slow_floor + 0
if cycles_slow_far gt preset_slow_cycles
  let preset_slow_cycles = cycles_slow_far + 0
end

echo "preset_middle_cycles = $&preset_middle_cycles"
echo "preset_fast_cycles = $&preset_fast_cycles"
echo "preset_slow_cycles = $&preset_slow_cycles"
echo "preset_middle_v = $&level_middle_floor"
echo "preset_fast_v = $&level_fast_floor"
echo "preset_slow_v = $&level_slow_floor"
let slow_margin = 1000*(v(vdd)[0] - 0.55 - level_slow_floor)
echo "preset_slow_margin_mv = $&slow_margin"
echo "middle_from_floor_cycles = $&cycles_middle_floor"
echo "middle_from_edge_cycles = $&cycles_middle_far"
echo "fast_from_floor_cycles = $&cycles_fast_floor"
echo "fast_from_edge_cycles = $&cycles_fast_far"
echo "slow_from_floor_cycles = $&cycles_slow_floor"
echo "slow_from_edge_cycles = $&cycles_slow_far"

* LEVEL BEFORE AND AFTER RELEASE
* The level on is the mean over the 50 ns before the release edge, and the released level the
* mean from 50 to 100 ns after it, once the ladder's charge has shared into C1.
foreach name middle_far fast_far slow_far middle_code0 fast_code0 slow_code0
  meas tran on_$name avg v($name) from=150n to=200n
  meas tran off_$name avg v($name) from=250n to=300n
  let kick_$name = 1000*(off_$name - on_$name)
end
echo "preset_middle_code0_release_v = $&off_middle_code0"
echo "preset_middle_code7_release_v = $&off_middle_far"
echo "preset_fast_code0_release_v = $&off_fast_code0"
echo "preset_fast_code7_release_v = $&off_fast_far"
let slow_margin_code0 = 1000*(v(vdd)[0] - 0.55 - off_slow_code0)
let slow_margin_code7 = 1000*(v(vdd)[0] - 0.55 - off_slow_far)
echo "preset_slow_code0_release_margin_mv = $&slow_margin_code0"
echo "preset_slow_code7_release_margin_mv = $&slow_margin_code7"
echo "preset_middle_code0_kick_mv = $&kick_middle_code0"
echo "preset_middle_code7_kick_mv = $&kick_middle_far"
echo "preset_fast_code0_kick_mv = $&kick_fast_code0"
echo "preset_fast_code7_kick_mv = $&kick_fast_far"
echo "preset_slow_code0_kick_mv = $&kick_slow_code0"
echo "preset_slow_code7_kick_mv = $&kick_slow_far"

* CURRENT WHILE ON, SETTLED
meas tran middle_supply avg i(v.xmiddle_floor.vmeter) from=250n to=300n
meas tran fast_supply avg i(v.xfast_floor.vmeter) from=250n to=300n
meas tran slow_supply avg i(v.xslow_floor.vmeter) from=250n to=300n
let middle_ma = middle_supply*1e3
let fast_ma = fast_supply*1e3
let slow_ma = slow_supply*1e3
echo "preset_middle_supply_ma = $&middle_ma"
echo "preset_fast_supply_ma = $&fast_ma"
echo "preset_slow_supply_ma = $&slow_ma"

* OFF LEAKAGE INTO VCTRL
* The meter reads the current from the held node into the pin, so its negative is the leakage into vctrl.
meas tran leak_pin avg i(vleak_meter) from=100n to=300n
let leak_pa = -leak_pin*1e12
echo "preset_off_leak_pa = $&leak_pa"
meas tran leak_supply avg i(vleak_supply) from=100n to=300n
let off_supply_pa = leak_supply*1e12
echo "preset_off_supply_pa = $&off_supply_pa"

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
