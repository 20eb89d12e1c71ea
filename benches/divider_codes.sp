divider codes: ratio, output range, current and tap tree resistance

.param vdd=1.65

* Plain Newton from zero trips over the rppd velocity-saturation term and
* prints singular-matrix warnings before it recovers, so start with gmin steps.
.options noopiter

vvin vin 0 {vdd}
vvout vout 0 1.2
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
iprobe fb 0 0

xdut vin vout 0 fb t4 t3 t2 t1 t0 tap16 divider

.control
set num_threads = 1
* Loop variables and results live in the const plot, which every op plot can see.
setplot const
let ratio = vector(32)
let tree = vector(32)
let code = 0
let divider_ua = 0
let high = 0
op
let const.high = v(vin)

* SWEEP ALL CODES
* The tree resistance comes from a 1 uA pull on fb, read against the
* selected tap inside the block, so the string's own drop cancels.
while code < 32
  let rest = code
  let bit = rest - 2 * floor(rest / 2)
  alter vt0 dc = high * bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter vt1 dc = high * bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter vt2 dc = high * bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter vt3 dc = high * bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alter vt4 dc = high * bit

  alter iprobe dc = 0
  op
  let const.ratio[code] = v(vout) / v(fb)
  if code = 16
    let const.divider_ua = -i(vvout) * 1e6
  end

  alter iprobe dc = 1u
  op
  let const.tree[code] = (v(xdut.tap$&code) - v(fb)) / 1u / 1e3

  let const.code = code + 1
end

* RESULTS
setplot const
let ratio_c0 = ratio[0]
let ratio_c16 = ratio[16]
let ratio_c31 = ratio[31]
let vout_c0_mv = 500 * ratio_c0
let vout_c16_mv = 500 * ratio_c16
let vout_c31_mv = 500 * ratio_c31
let step_mv = 500 * (ratio[1,31] - ratio[0,30])
let lsb_min_mv = vecmin(step_mv)
let lsb_max_mv = vecmax(step_mv)
let tree_c16_kohm = tree[16]
let tree_kohm = vecmax(tree)
let tree_worst_code = 0
let code = 0
while code < 32
  if tree[code] >= tree_kohm
    let tree_worst_code = code
  end
  let code = code + 1
end
print ratio_c0 ratio_c16 ratio_c31
print vout_c0_mv vout_c16_mv vout_c31_mv lsb_min_mv lsb_max_mv
print divider_ua tree_c16_kohm tree_kohm tree_worst_code
.endc

.end
