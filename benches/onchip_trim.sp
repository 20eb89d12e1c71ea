ISORA on-chip trim search
.param cout=100p ilight=100u iheavy=10m
.options method=gear reltol=1e-4
.include ../spice/isora.spice

* SUPPLY AND REFERENCE
VSUP vsup 0 PWL(0 0 10u {vdd})
RRAIL vsup vin 0.5
VREFSRC vref_src 0 0.50
RREF vref_src vref 10k

* CLOCK AND RESET
* 10 MHz in the VOUT domain; reset is held until VOUT has settled from start-up
VCLK clock_src 0 PULSE(0 1.2 0 5n 5n 45n 100n)
RCLK clock_src clock 1k
VRST reset_src 0 PWL(0 0 40u 0 40.01u 1.2)
RRST reset_src reset 1k

* SEARCH LOGIC
AIN [clock reset high] [clock_d reset_d high_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
ASEARCH [clock_d reset_d high_d] [done_d enable_d code4_d code3_d code2_d code1_d code0_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_cosim.vvp"]
AOUT [done_d enable_d code4_d code3_d code2_d code1_d code0_d] [done enable code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=1n t_fall=1n

* DUT
xdut vin 0 vout vref code4 code3 code2 code1 code0 enable high isora_trim

* LOAD
* the search runs at the light load; the heavy step follows at 100 us
VSET iset 0 PWL(0 {ilight} 100u {ilight} 101u {iheavy})
BLOAD vout 0 I = v(iset) * tanh(max(v(vout), 0)/0.05)
.if (cout > 0)
XCOUT vout 0 cap_cmim w=25.82u l=25.82u m={cout/1p}
.endif

.control
set num_threads = 1
save v(vout) v(done) v(enable) v(vin) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 5n 120u 0 20n uic

meas tran done_at_90u find v(done) at=90u
meas tran enable_at_90u find v(enable) at=90u
meas tran vout_before avg v(vout) from=36u to=40u
meas tran vout_dip min v(vout) from=40u to=49.6u
meas tran vout_light avg v(vout) from=96u to=100u
meas tran vout_heavy avg v(vout) from=115u to=120u
meas tran vin_end find v(vin) at=120u

* Trim pins in the VIN domain, read back as the code that the search holds
let code = 0
let weight = 16
foreach bit 4 3 2 1 0
  let pin = v(xdut.trim$bit)
  let last = length(pin) - 1
  let level = pin[last]
  let pin_high = level gt vin_end/2
  let code = code + weight * pin_high
  let weight = weight/2
end

* A search that never finished has no trimmed output, so nothing is printed
if (done_at_90u > 0.6) & (enable_at_90u < 0.6)
  let trimmed_error = 1000*max(abs(vout_light - 1.2), abs(vout_heavy - 1.2))
  echo "trimmed_error_mv = $&trimmed_error"
  echo "trim_code = $&code"
  echo "vout_light_v = $&vout_light"
  echo "vout_heavy_v = $&vout_heavy"
  let enable_dip = 1000*(vout_before - vout_dip)
  echo "enable_dip_mv = $&enable_dip"
end
.endc
.end
