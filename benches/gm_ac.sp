* Squarer and Gm at GAIN=111 into one integrator

* supply and bias
vdd vdd 0 {vdd}
ibias 0 ibn 20u
vgain gain 0 {vdd}

* LNA model, 250 ohm and 20 fF a side, with a 10 GHz burst of four cycles
.param amplitude=10m start=300p
bburstp srcp 0 v = amplitude*sin(2*pi*1e10*(time-start))*(time>start)*(time<start+400p)
bburstn srcn 0 v = -amplitude*sin(2*pi*1e10*(time-start))*(time>start)*(time<start+400p)
rsrcp srcp inp 250
rsrcn srcn inn 250
csrcp inp 0 20f
csrcn inn 0 20f

* blocks under test, with the AC test current into the squarer's load
xsquarer inp inn sq sqr ibn vdd 0 hamper_squarer
itest 0 sq dc 0 ac 1
xgm sq sqr outgm gain gain gain ibn vdd 0 hamper_gm
vsense outgm out 0
hsense sensed 0 vsense 1

* steering gate held on, and the three that are off, as in the core
vint inton 0 {vdd}
vintb intbon 0 0
vheld held 0 {vdd}
vheldb heldb 0 0
xsteern out inton integ 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsteerp out intbon integ vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffn1 out heldb held 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xoffp1 out held held vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffn2 out heldb held 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xoffp2 out held held vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffn3 out heldb held 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xoffp3 out held held vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* integrator of four 50 fF units and the comparator input, with a bias tee
* The tee is 200 uH, not 1 H, because 1 H took Newton twenty iterations a
* step at the slow corners and 1 mH or more stalled one mismatch sample at the
* first step. It resonates with the integrator near 25 MHz, well under the
* 200 MHz where the gain is read, and holds its current over the transient.
xunit1 integ 0 cap_cmim w=5.72u l=5.72u
xunit2 integ 0 cap_cmim w=5.72u l=5.72u
xunit3 integ 0 cap_cmim w=5.72u l=5.72u
xunit4 integ 0 cap_cmim w=5.72u l=5.72u
xinput integ 0 cparasitic c=20f
lbias integ level 200u
vlevel level 0 {0.6*vdd}

* copy of the integrator for its capacitance at this corner
vprobe probe 0 dc 0 ac 1
xprobe1 probe 0 cap_cmim w=5.72u l=5.72u
xprobe2 probe 0 cap_cmim w=5.72u l=5.72u
xprobe3 probe 0 cap_cmim w=5.72u l=5.72u
xprobe4 probe 0 cap_cmim w=5.72u l=5.72u
xprobe5 probe 0 cparasitic c=20f

.control
option noinit

* operating point
op
let out_dc_ua = -i(vsense)*1e6
print out_dc_ua

* current gain from the squarer's load to the integrator
echo "frontend: AC sweep"
ac dec 20 1e6 2e10
let gain = db(mag(i(vsense)))
meas ac gain_db find gain at=2e8
let corner_db = gain_db - 3
meas ac edge when gain=corner_db fall=last
let bandwidth_ghz = edge/1e9
print bandwidth_ghz
let probe_current = mag(i(vprobe))
meas ac probe_a find probe_current at=1e9
let capacitance = probe_a/(2*pi*1e9)
set capacitance_value = "$&capacitance"
set gain_value = "$&gain_db"

* output current noise weighted by the difference of two 400 ps windows
echo "frontend: noise"
noise v(sensed) itest lin 1000 1e7 2e10
setplot noise1
let weight = 4*sin(pi*frequency*400p)^4/(pi*frequency)^2
let weighted = onoise_spectrum^2*weight
let variance = mean(weighted)*(2e10 - 1e7)
let noise_mv = sqrt(variance)/$capacitance_value*1e3
print noise_mv
set noise_value = "$&noise_mv"

* burst and no burst, each window pair measured at lags of 50 to 400 ps
* The quiet run is measured too, because the servo and the bias tee need not
* hold the output current exactly at its operating point.
echo "frontend: transient with a 20 mV burst"
tran 1p 1.6n
let lags = 50p + 10p*vector(36)
let burst_early = vector(36)*0
let burst_late = vector(36)*0
let index = 0
while index < 36
  let opening = 300p + lags[index]
  let middle = opening + 400p
  let closing = middle + 400p
  meas tran window_early integ i(vsense) from=$&opening to=$&middle
  meas tran window_late integ i(vsense) from=$&middle to=$&closing
  let burst_early[index] = window_early
  let burst_late[index] = window_late
  let index = index + 1
end
meas tran all_burst integ i(vsense) from=300p to=1.6n
set burst_plot = "$curplot"

echo "frontend: transient without a burst"
alterparam amplitude=0
reset
tran 1p 1.6n
let quiet_early = vector(36)*0
let quiet_late = vector(36)*0
let index = 0
while index < 36
  let opening = 300p + {$burst_plot}.lags[index]
  let middle = opening + 400p
  let closing = middle + 400p
  meas tran window_early integ i(vsense) from=$&opening to=$&middle
  meas tran window_late integ i(vsense) from=$&middle to=$&closing
  let quiet_early[index] = window_early
  let quiet_late[index] = window_late
  let index = index + 1
end
meas tran all_quiet integ i(vsense) from=300p to=1.6n

* signal charge in each window, referred to the Gm's input, and the decision
let total = all_quiet - {$burst_plot}.all_burst
let early = quiet_early - {$burst_plot}.burst_early
let late = quiet_late - {$burst_plot}.burst_late
let spread = early - late
let squarer_ua = total/(400p*10^($gain_value/20))*1e6
let best = 0
let index = 1
while index < 36
  if spread[index] > spread[best]
    let best = index
  end
  let index = index + 1
end
let best_lag_ps = {$burst_plot}.lags[best]*1e12
let early_fraction_90 = early[4]/total
let early_fraction_best = early[best]/total
let diff_90_mv = spread[4]/$capacitance_value*1e3
let diff_best_mv = spread[best]/$capacitance_value*1e3
let decision_snr_90 = diff_90_mv/$noise_value
let decision_snr_best = diff_best_mv/$noise_value

* the chain places its windows 300 ps behind the bursts
let diff_20mv_mv = spread[25]/$capacitance_value*1e3
let decision_snr = diff_20mv_mv/$noise_value
print squarer_ua best_lag_ps early_fraction_90 early_fraction_best diff_90_mv diff_best_mv diff_20mv_mv decision_snr_90 decision_snr_best decision_snr
.endc
.end
