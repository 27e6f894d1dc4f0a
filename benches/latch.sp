latch: decision threshold of zcs_latch at PMOS turn-off, in inductor current

.include $ROOT/benches/power_stage.inc

.param istart=0.5m
.param vteg=0.06

Vvdd vdd 0 {vdd}
Vvout vout 0 {vout}

* The TEG node sits above VOUT in the operating point, so the inductor
* carries about istart/2 through the conducting PMOS, then drops to vteg.
Vteg teg_source 0 pwl(0 {vout + istart*5.5} 1n {vteg})
Rteg teg_source teg 5
Lmain teg lx 100u
Rmain lx vsw 0.5

* NMOS phase over, PMOS_ON falls at 60 ns
Vphase phase_source 0 0
Rphase phase_source phase 1k
Von on_source 0 pwl(0 {vdd} 60n {vdd} 62n 0)
Ron on_source pmos_on 1k

xpower vdd 0 vout vsw phase pmos_on pgate power_stage
xlatch vdd 0 vsw vout pgate early zcs_latch
* search logic input
Cearly early 0 5f

.save v(pgate) v(early) v(vsw) i(Lmain)

.control
set num_threads=1
let vdd_now = @vvdd[dc]
let vout_now = @vvout[dc]

* bisection on istart, EARLY read 200 ns after turn-off
let low = 0
let high = 6m
let step = 0
let ioff_high = 0
let ioff_low = 0
while step < 10
  let mid = (low + high) / 2
  alterparam istart = $&mid
  reset
  tran 0.2n 300n
  meas tran toff when v(pgate)=$&vout_now/2 rise=1
  meas tran ioff find i(Lmain) at=toff
  meas tran vearly find v(early) at=280n
  if vearly > vdd_now/2
    let high = mid
    let ioff_high = ioff
  else
    let low = mid
    let ioff_low = ioff
  end
  destroy all
  let step = step + 1
end
let threshold = ioff_high * 1e3
let below = ioff_low * 1e3
echo "threshold_ma = $&threshold"
echo "below_threshold_ma = $&below"
.endc
.end
