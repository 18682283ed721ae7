Hoysel divider path: d2s into tspc_div8
.param freq=800e6 point=2
.param vc={point == 0 ? vdd - 0.55 : (point == 1 ? vdd / 2 : 0.40)}
.param high={vdd-0.05} low={vc+0.08}

* SUPPLIES
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}

* RING-LIKE SOURCE
* A stage output near its limit is close to a sine between vdd - 0.05 V and vctrl + 0.08 V (band 0, all three corners), so the source copies that shape and level.
vsrcp sp 0 sin({(high+low)/2} {(high-low)/2} {freq} 0 0 0)
vsrcn sn 0 sin({(high+low)/2} {(high-low)/2} {freq} 0 0 180)
rsp sp inp 500
rsn sn inn 500
cw_inp inp 0 3f
cw_inn inn 0 3f

* BIAS
vctl vctrl 0 {vc}
vpd pd 0 0
xbias vctrl pd vbn vbp vdd 0 bias_gen

* RESET RELEASE
vrst rsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rsrc rst_n 1k

* DEVICE UNDER TEST
xd2s inp inn clk vbn vddd 0 d2s
xdiv clk rst_n fb vddd 0 tspc_div8

* PFD AND LOGIC LOAD
xload1p fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1n fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload2p fbl fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2n fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire fb 0 5f

.option method=trap
.control
set num_threads=1

* FREQUENCY PLAN
* Each frequency is tested at the highest vctrl where the ring can run that fast, because vbn and the d2s tail current are lowest there.
* Code 0 is the slow window edge (vdd - 0.55 V), code 1 the preset (vdd / 2) and code 2 the clamp floor (0.40 V).
compose freqs values 100e6 400e6 600e6 800e6 1200e6 1600e6 2000e6 2400e6 2800e6 3200e6 3600e6 4000e6 4400e6 4800e6
compose points values 0 0 0 1 1 1 2 2 2 2 2 2 2 2
let settle = 16
let window = 64
let highest = 0
let chain = 1
let lowest_ok = 0
let supply = 0
let index = 0
while index lt length(freqs)
  let f = freqs[index]
  let point = points[index]
  alterparam freq = $&f
  alterparam point = $&point
  reset
  let period = 1/f
  let start = 2.3e-9 + settle * period
  let tstop = start + window * period
  let tmax = period / 50
  tran $&tmax $&tstop 0 $&tmax

  * EDGE COUNT
  * Counts come from a mean times a length, so they are compared with a tolerance rather than for equality.
  let last = length(time) - 1
  let level = v(vdd)[last]
  let vctrl_value = v(vctrl)[last]
  let inside = (time[1,last] gt start)
  let source = v(inp) gt v(inn)
  let lowgate = v(fb) gt 0.3 * level
  let highgate = v(fb) gt 0.7 * level
  let source_rises = (source[1,last] - source[0,last-1] gt 0.5) * inside
  let source_edges = mean(source_rises) * length(source_rises)
  let low_rises = (lowgate[1,last] - lowgate[0,last-1] gt 0.5) * inside
  let low_edges = mean(low_rises) * length(low_rises)
  let high_rises = (highgate[1,last] - highgate[0,last-1] gt 0.5) * inside
  let high_edges = mean(high_rises) * length(high_rises)
  let good = (abs(source_edges - window) lt 0.5) * (abs(low_edges - window / 8) lt 0.5) * (abs(high_edges - window / 8) lt 0.5)
  echo "input $&f Hz at vctrl $&vctrl_value V, $&source_edges source edges, output edges $&low_edges at 30% and $&high_edges at 70%"
  if index eq 0
    let lowest_ok = good
  end
  let chain = chain * good
  if chain gt 0
    let highest = f / 1e6
  end

  * SUPPLY AT 800 MHZ
  if f eq 800e6
    meas tran div_supply_a avg i(vdut) from=$&start to=$&tstop
    let supply = -div_supply_a * level
  end
  let index = index + 1
end
let div_mw = supply * 1000
echo "div_max_mhz = $&highest"
echo "div_min_ok = $&lowest_ok"
echo "div_mw = $&div_mw"
.endc
.end
