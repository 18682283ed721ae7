Hoysel output buffer into 50 fF
.param freq=800e6 per={1/freq} swing=0.8 tedge=150p

* SUPPLIES
vsup vdd 0 {vdd}
vdut vddb 0 {vdd}

* RING-LIKE SOURCE
vsrcp sp 0 pulse({vdd} {vdd-swing} 0 {tedge} {tedge} {per/2-tedge} {per})
vsrcn sn 0 pulse({vdd-swing} {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
rsp sp inp 1k
rsn sn inn 1k

* BIAS
vctl vctrl 0 {vdd/2}
vpd pd 0 0
xbias vctrl pd vbn vbp vdd 0 bias_gen

* DEVICE UNDER TEST
xbuf inp inn out vbn vddb 0 out_buffer
cload out 0 50f

.option method=trap
.control
set num_threads=1
let period = 1/800e6
let settle = 20
let window = 20
let tstop = (settle + window) * period
let tmax = period / 200
let from = settle * period
let level = 0
tran 1p $&tstop 0 $&tmax
let last = length(time) - 1
let const.level = v(vdd)[last]

* DUTY OVER WHOLE CYCLES
linearize v(out)
let inside = time gt from
let high = (v(out) gt level / 2) * inside
let duty_pct = 100 * mean(high) * length(high) / (mean(inside) * length(inside))
echo "duty_pct = $&duty_pct"
setplot tran1
meas tran buffer_supply_a avg i(vdut) from=$&from to=$&tstop
let buffer_mw = -buffer_supply_a * level * 1000
echo "buffer_mw = $&buffer_mw"

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
