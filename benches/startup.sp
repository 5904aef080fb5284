fillband-lna bias reference start-up after fast and slow supply ramps
.include "$ROOT/spice/logic_io.sp"
.include "$ROOT/benches/board.sp"

.param vdd=1.8 rext_scale=1
.param ramp=1u kick=0

* SUPPLY
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

* REFERENCE AND ITS LOADS
xref idac isf isense ib3 vref rext cal_en vdd vss bias_ref
vidac idac iin 0
xdac iin code4 code3 code2 code1 code0 vb ib3 vdd vss bias_dac
xsense vb vbp vbm ra rb rext vref isense chop cal_en vdd vss gm_sense
rext rext vss {rext_nom*rext_scale}
cboard rext vss 2p

* Next-stage diodes of the core and the follower sink, sized as Mb, Mb3 and MD6
xmb vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm3 ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
visf isf isf_diode 0
xmsf isf_diode isf_diode vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=6.58 ps=13.16
cra ra vss 20f
crb rb vss 20f
cvbp vbp vss 100f
cvbm vbm vss 100f

* LOGIC AT CODE 16, CALIBRATION ENABLED
xio vss vss cal_l code_high vss vss vss vss q
+ cmp_clk chop cal_en code4 code3 code2 code1 code0 q_unused vdd vss logic_io
vcal cal_l vss pwl(0 0 {ramp} 0 {ramp+0.1u} {vdd})
vcode code_high vss pwl(0 0 {ramp} {vdd})
cq q vss 5f

* Forced-on reference: a bench kick into the loop gate, removed long before the end. Every run starts
* from zero charge (uic), as at power-up.
ikick vss xref.vn pwl(0 0 {ramp} 0 {ramp+10n} {kick} {ramp+1u} {kick} {ramp+1.01u} 0)

.tran 10n 40u uic
.control
run
meas tran fast_a find i(vidac) at=35u
meas tran fast find i(vidac) at=40u
meas tran isf_fast find i(visf) at=40u
let drift = abs(fast - fast_a)
set fast_value = "$&fast"
set fast_drift = "$&drift"

alterparam ramp = 100u
reset
tran 10n 140u uic
meas tran slow_a find i(vidac) at=135u
meas tran slow find i(vidac) at=140u
let drift = abs(slow - slow_a)
set slow_value = "$&slow"
set slow_drift = "$&drift"

alterparam ramp = 1u
alterparam kick = 20u
reset
tran 10n 40u uic
meas tran forced_a find i(vidac) at=35u
meas tran forced find i(vidac) at=40u
meas tran isf_forced find i(visf) at=40u

* Drift over the last 5 us, relative to the forced-on current, so that a reference that never
* started reads as a ratio near 0 rather than as unsettled.
let drift = (abs(forced - forced_a) + $fast_drift + $slow_drift) / abs(forced)
if drift < 1m
  meas tran settled find v(vdd) at=39u
else
  meas tran settled find v(vdd) at=1
end
let iref_ratio = $fast_value / forced + 0 * settled
print iref_ratio
let iref_ratio = $slow_value / forced + 0 * settled
print iref_ratio
let idac_ua = 1e6 * forced
let isf_ua = 1e6 * isf_forced
print idac_ua isf_ua
.endc
.end
