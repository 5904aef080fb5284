fillband-lna calibration: full scale at the comparator inputs and the comparator trip point
.include "$ROOT/spice/coils.sp"
.include "$ROOT/spice/lna_amp.sp"
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/spice/fillband_lna.sp"
.include "$ROOT/benches/board.sp"

.param vdd=1.8 rext_scale=1
.param shift=0 span=0

* SUPPLY
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0

* DEVICE UNDER TEST
xdut rf_in rf_out rext cmp_clk chop cal_en code4 code3 code2 code1 code0 q vdd vss fillband_lna
rsource rf_in vss 50
rload rf_out vss 50

* EXTERNAL RESISTOR AND BOARD
rext rext rext_low {rext_nom*rext_scale}
vrext rext_low vss 0
cboard rext vss 2p
* Bench current into the pin for the trip run, zero in the full-scale run
itrip vss rext pwl(0 0 1.5u 0 1.501u {shift} 9.5u {shift+span/(rext_nom*rext_scale)})

* LOGIC DRIVE
* Codes 0, 31 and 16 until 3 us, 5 us and 6 us in the full-scale run. At ss_cold the bias takes about
* 2 us after the supply ramp to settle within 1 mV at the comparator, so each code is held for 2 us. The trip run holds code 16 from 0.9 us and strobes
* every 150 ns from 1.6 us while the pin current ramps. The trip offset is the settled difference just before
* the strobe that first sets q.
vcal cal_en vss pwl(0 0 0.6u 0 0.601u {vdd})
vchop chop vss 0
vcode4 code4 vss pwl(0 0 {tcode-1n} 0 {tcode} {vdd})
vcode3 code3 vss pwl(0 0 {tzero-1n} 0 {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode2 code2 vss pwl(0 0 {tzero-1n} 0 {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode1 code1 vss pwl(0 0 {tzero-1n} 0 {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode0 code0 vss pwl(0 0 {tzero-1n} 0 {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
.param tzero=3u tone=5u tcode=3u
vclk cmp_clk vss pulse(0 {vdd} {tclk} 1n 1n 49n 150n)
.param tclk=100u
cq q vss 5f

.tran 1n 6u
.control
set wr_singlescale
run
let dv = v(rext) - v(xdut.vref)
meas tran d0_early find dv at=2.85u
meas tran d0 find dv at=2.98u
meas tran d31_early find dv at=4.85u
meas tran d31 find dv at=4.98u
meas tran d16 find dv at=5.98u
meas tran vref_16 find v(xdut.vref) at=5.98u
meas tran rext_v find v(rext) at=4.98u
meas tran rext_i find i(vrext) at=4.98u
let rx = rext_v / rext_i
let drift = abs(d0 - d0_early) + abs(d31 - d31_early)
if drift < 1m
  meas tran settled find v(vdd) at=5.9u
else
  meas tran settled find v(vdd) at=1
end
let fullscale_mv = 1e3 * (d31 - d0) + 0 * settled
let code0_mv = 1e3 * d0
let code16_mv = 1e3 * d16
let code31_mv = 1e3 * d31
print fullscale_mv code0_mv code16_mv code31_mv

* TRIP RUN
let start = -(d16 + 50m) / rx
alterparam shift = $&start
alterparam span = 100m
alterparam tzero = 100u
alterparam tone = 101u
alterparam tcode = 0.9u
alterparam tclk = 1.6u
reset
tran 1n 9.5u
let dv = v(rext) - v(xdut.vref)
meas tran tflip when v(q)=0.9 rise=1
let strobe = 1.6u + 150n * floor((tflip - 1.6u) / 150n) - 2n
meas tran trip find dv at=$&strobe
let trip_offset_mv = 1e3 * trip
print trip_offset_mv
.endc
.end
