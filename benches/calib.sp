fillband-lna calibration: full scale at the comparator inputs and the comparator trip point
.include "$ROOT/spice/coils.sp"
.include "$ROOT/spice/lna_amp.sp"
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/spice/fillband_lna.sp"
.include "$ROOT/benches/board.sp"

.param vdd=1.8 rext_scale=1
.param shift=0 span=0
.param static=0 servo=0 chopped=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLY
vdd vdd 0 pwl(0 {vdd*static} 0.5u {vdd})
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
* Holds the pin at V_ref in the headroom run, as at the comparator's trip
gservo vss rext xdut.vref rext {servo}

* LOGIC DRIVE
* Codes 0, 31 and 16 until 3 us, 5 us and 6 us in the full-scale run. At ss_cold the bias takes about
* 2 us after the supply ramp to settle within 1 mV at the comparator, so each code is held for 2 us. The trip run holds code 16 from 0.9 us and strobes
* every 150 ns from 1.6 us while the pin current ramps. The trip offset is the settled difference just before
* the strobe that first sets q.
vcal cal_en vss pwl(0 {vdd*static} 0.6u {vdd*static} 0.601u {vdd})
vchop chop vss {vdd*chopped}
vcode4 code4 vss pwl(0 {vdd*bit4} {tcode-1n} {vdd*bit4} {tcode} {vdd})
vcode3 code3 vss pwl(0 {vdd*bit3} {tzero-1n} {vdd*bit3} {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode2 code2 vss pwl(0 {vdd*bit2} {tzero-1n} {vdd*bit2} {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode1 code1 vss pwl(0 {vdd*bit1} {tzero-1n} {vdd*bit1} {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
vcode0 code0 vss pwl(0 {vdd*bit0} {tzero-1n} {vdd*bit0} {tzero} {vdd} {tone-1n} {vdd} {tone} 0)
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
set code16_mv = "$&code16_mv"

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

* HEADROOM OF THE SENSE PATH
* Operating points with the supply and cal_en up from the start. A successive approximation on the pin
* voltage finds the calibrated code with chop low, and its first trial must agree with the transient at
* code 16. The pin is then held at V_ref, as at the comparator's trip, in both chop states, and every
* device of gm_sense that must stay saturated is checked. ngspice gives vds and vdsat of a pfet as
* magnitudes, so one margin serves both kinds.
alterparam static = 1
alterparam tzero = 100u
alterparam tone = 101u
alterparam tcode = 100u
alterparam tclk = 100u
set found = 0
foreach weight 16 8 4 2 1
  let trial = $found + $weight
  set trial_code = "$&trial"
  let bit = floor(trial/16)
  alterparam bit4 = $&bit
  let bit = floor(trial/8) - 2*floor(trial/16)
  alterparam bit3 = $&bit
  let bit = floor(trial/4) - 2*floor(trial/8)
  alterparam bit2 = $&bit
  let bit = floor(trial/2) - 2*floor(trial/4)
  alterparam bit1 = $&bit
  let bit = trial - 2*floor(trial/2)
  alterparam bit0 = $&bit
  reset
  op
  let pin_low = v(rext) - v(xdut.vref)
  if $weight = 16
    let apart = abs(1e3 * pin_low - $code16_mv)
    if apart > 2
      echo "error: the operating point at code 16 lies $&apart mV from the transient"
    end
  end
  if pin_low < 0
    set found = $trial_code
  end
end

* ngspice reads a bracket right after a variable as an index into it, so the fields are variables too.
alterparam servo = 1
set vds = "[vds]"
set vdsat = "[vdsat]"
foreach state 0 1
  alterparam chopped = $state
  reset
  op
  let least = 1
  set model = ".msky130_fd_pr__pfet_01v8_lvt"
  foreach device mpa mpb mp1 mp2
    let margin = @m.xdut.xsense.x$device$model$vds - @m.xdut.xsense.x$device$model$vdsat
    echo "margin of $device $&margin"
    if margin < least
      let least = margin
    end
  end
  set model = ".msky130_fd_pr__pfet_01v8"
  foreach device mpac mpbc mp1c mp2c mpd mpt mpr mnxp mpx mpxh
    let margin = @m.xdut.xsense.x$device$model$vds - @m.xdut.xsense.x$device$model$vdsat
    echo "margin of $device $&margin"
    if margin < least
      let least = margin
    end
  end
  set model = ".msky130_fd_pr__nfet_01v8"
  foreach device mn1 mn1c mn2 mn2c mn0 mnk mnp mnxb mnxbh mnxv mnxvh mnx
    let margin = @m.xdut.xsense.x$device$model$vds - @m.xdut.xsense.x$device$model$vdsat
    echo "margin of $device $&margin"
    if margin < least
      let least = margin
    end
  end
  set least_$state = "$&least"
end
let headroom_code = $found
let headroom_plain_mv = 1e3 * $least_0
let headroom_chopped_mv = 1e3 * $least_1
let headroom_mv = headroom_plain_mv
if headroom_chopped_mv < headroom_plain_mv
  let headroom_mv = headroom_chopped_mv
end
print headroom_code headroom_plain_mv headroom_chopped_mv headroom_mv
.endc
.end
