* Hamper decoder transient bench

.param tslot=400p tedge=30p td=50p t0=200p
.param skew=0
.param tper={4*tslot}

* Supplies, the decoder on its own for the power figure
vdd vdd 0 {vdd}
vdec vdec 0 {vdd}
vlow vlow 0 0.6

* Phases and clock through kit inverters
* Each source is the complement of its phase, because the inverter flips it. The skew
* parameter moves the phases against CLK.
vph0 p0_n 0 pulse({vdd} 0 {t0 + skew} {tedge} {tedge} {2*tslot - tedge} {tper})
vph90 p1_n 0 pulse({vdd} 0 {t0 + skew + tslot} {tedge} {tedge} {2*tslot - tedge} {tper})
vph180 p2_n 0 pulse({vdd} 0 {t0 + skew + 2*tslot} {tedge} {tedge} {2*tslot - tedge} {tper})
vph270 p3_n 0 pulse(0 {vdd} {t0 + skew + tslot} {tedge} {tedge} {2*tslot - tedge} {tper})
vclk clk_n 0 pulse({vdd} 0 {t0 + td} {tedge} {tedge} {tslot - tedge} {2*tslot})
xiph0 p0 p0_n vdd 0 sg13g2_inv_4
xiph90 p1 p1_n vdd 0 sg13g2_inv_4
xiph180 p2 p2_n vdd 0 sg13g2_inv_4
xiph270 p3 p3_n vdd 0 sg13g2_inv_4
xiclk clk clk_n vdd 0 sg13g2_inv_4

* Decoder
xdut p0 p1 p2 p3 clk int0 int1 int2 int3 intb0 intb1 intb2 intb3
+ rstb0 rstb1 rstb2 rstb3 sela selab selb selbb strobe vdec 0 hamper_decoder

* Gate loads standing in for the core
* Each output drives the gates drawn in the core, topped up with wire load to the
* 10 fF estimate where the core's gate is smaller (steering NMOS and PMOS). The
* strobe drives the tail switch, four precharge gates, the strobe inverter and
* the clock inverter of the TSPC.
* Channels sit at the rail that inverts them, the worst case for delay.
xlint0 0 int0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlint1 0 int1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlint2 0 int2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xlint3 0 int3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcint0 int0 0 cparasitic c=4f
xcint1 int1 0 cparasitic c=4f
xcint2 int2 0 cparasitic c=4f
xcint3 int3 0 cparasitic c=4f
xlintb0 vdd intb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlintb1 vdd intb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlintb2 vdd intb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlintb3 vdd intb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcintb0 intb0 0 cparasitic c=9f
xcintb1 intb1 0 cparasitic c=9f
xcintb2 intb2 0 cparasitic c=9f
xcintb3 intb3 0 cparasitic c=9f
xlsela1 0 sela 0 0 sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlsela2 0 sela 0 0 sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselb1 0 selb 0 0 sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselb2 0 selb 0 0 sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselab1 vdd selab vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselab2 vdd selab vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselbb1 vdd selbb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlselbb2 vdd selbb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xltail 0 strobe 0 0 sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xlpre1 vdd strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlpre2 vdd strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlpre3 vdd strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlpre4 vdd strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlstrobep strobeb strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlstroben strobeb strobe 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xltspcp strobe_t strobe vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xltspcn strobe_t strobe 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xcstrobe strobe 0 cparasitic c=2f

* Reset switches and integrators as drawn in the core
* Node ck is integrator C(k+1). The switch model stands in for the Gm and pulls each
* integrator to 0.6 V while its steering gate is open, so every reset starts from
* there. The 25 fF covers the steering and mux junctions and the comparator input
* joined through the mux.
.model discharge sw vt=0.8 vh=0.05 ron=100 roff=1e12
xlrst0 c0 rstb0 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xlrst1 c1 rstb1 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xlrst2 c2 rstb2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xlrst3 c3 rstb3 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xc0a c0 0 cap_cmim w=5.72u l=5.72u
xc0b c0 0 cap_cmim w=5.72u l=5.72u
xc0c c0 0 cap_cmim w=5.72u l=5.72u
xc0d c0 0 cap_cmim w=5.72u l=5.72u
xc1a c1 0 cap_cmim w=5.72u l=5.72u
xc1b c1 0 cap_cmim w=5.72u l=5.72u
xc1c c1 0 cap_cmim w=5.72u l=5.72u
xc1d c1 0 cap_cmim w=5.72u l=5.72u
xc2a c2 0 cap_cmim w=5.72u l=5.72u
xc2b c2 0 cap_cmim w=5.72u l=5.72u
xc2c c2 0 cap_cmim w=5.72u l=5.72u
xc2d c2 0 cap_cmim w=5.72u l=5.72u
xc3a c3 0 cap_cmim w=5.72u l=5.72u
xc3b c3 0 cap_cmim w=5.72u l=5.72u
xc3c c3 0 cap_cmim w=5.72u l=5.72u
xc3d c3 0 cap_cmim w=5.72u l=5.72u
xcp0 c0 0 cparasitic c=25f
xcp1 c1 0 cparasitic c=25f
xcp2 c2 0 cparasitic c=25f
xcp3 c3 0 cparasitic c=25f
sdis0 c0 vlow int0 0 discharge
sdis1 c1 vlow int1 0 discharge
sdis2 c2 vlow int2 0 discharge
sdis3 c3 vlow int3 0 discharge

.control
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(clk) v(int0) v(int1) v(int2) v(int3)
+ v(intb0) v(intb1) v(intb2) v(intb3) v(rstb0) v(rstb1) v(rstb2) v(rstb3)
+ v(sela) v(selab) v(selb) v(selbb) v(strobe) v(c0) v(c1) v(c2) v(c3)
+ v(xdut.latch_t) v(xdut.latch_c) v(xdut.edge_t) v(xdut.edge_c) i(vdec)
echo "decoder_tran: simulating 4.2 ns"
tran 4p 4.2n
echo "decoder_tran: measuring the second period"

* Set the levels and the measured period
* Boundary n of the period starts slot n mod 4 at CLK edge n, which rises for even n.
* The period starts at the first rising CLK edge after 1.65 ns.
let tslot = 400p
let vmid = v(vdd)[0]/2
let vquiet = 0.02*v(vdd)[0]
set vmid = "$&vmid"
set vquiet = "$&vquiet"
let missing = 0
let tm = 0
meas tran tm when v(clk)=$vmid rise=1 td=1.65n

* Find the CLK and phase edges, boundaries -1 to 4
let clk_edge = vector(6)
let phase = vector(6)
let n = 0
repeat 6
  let k = n - 1
  if k < 0
    let k = 3
  end
  if k > 3
    let k = k - 4
  end
  let t = tm + (n - 1)*tslot - 120p
  set t = "$&t"
  set k = "$&k"
  let found = 0
  let even = n - 2*floor(n/2)
  if even = 1
    meas tran found when v(clk)=$vmid rise=1 td=$t
  else
    meas tran found when v(clk)=$vmid fall=1 td=$t
  end
  let clk_edge[n] = found
  let t = tm + (n - 1)*tslot - 260p
  set t = "$&t"
  let found = 0
  meas tran found when v(p$k)=$vmid rise=1 td=$t
  let phase[n] = found
  let n = n + 1
end
if vecmin(clk_edge) < 100p
  let missing = missing + 1
end
if vecmin(phase) < 100p
  let missing = missing + 1
end

* Measure each boundary
* A slot opens when the first of its two gates turns on and closes when the last
* turns off. Index n + 1 holds boundary n.
let open = vector(6)
let nopen = vector(6)
let close = vector(6)
let gap_max = -1e6
let gap_min = 1e6
let lag_max = -1e6
let lag_min = 1e6
let crossing_max = 0
let open_even = 0
let open_odd = 0
let n = 1
repeat 5
  let k = n - 1
  if k > 3
    let k = k - 4
  end
  let p = k - 1
  if k = 0
    let p = 3
  end
  set k = "$&k"
  set p = "$&p"
  let ref = clk_edge[n]
  let t = ref - 10p
  set t = "$&t"
  let on_n = 0
  let on_p = 0
  let off_n = 0
  let off_p = 0
  meas tran on_n when v(int$k)=$vmid rise=1 td=$t
  meas tran on_p when v(intb$k)=$vmid fall=1 td=$t
  meas tran off_n when v(int$p)=$vmid fall=1 td=$t
  meas tran off_p when v(intb$p)=$vmid rise=1 td=$t
  if min(min(on_n, on_p), min(off_n, off_p)) < ref
    let missing = missing + 1
  end
  let open[n] = min(on_n, on_p)
  let nopen[n] = on_n
  let close[n] = max(off_n, off_p)
  let gap = (open[n] - close[n])*1e12
  let lag = (open[n] - ref)*1e12
  let gap_max = max(gap_max, gap)
  let gap_min = min(gap_min, gap)
  let lag_max = max(lag_max, lag)
  let lag_min = min(lag_min, lag)

  * Compare the split clocks
  * Slots 0 and 2 open as edge_c falls and slots 1 and 3 as edge_t falls, so the
  * difference of those two delays is the skew that the windows see.
  let st = 0
  let sc = 0
  let et = 0
  let ec = 0
  let even = k - 2*floor(k/2)
  if even = 0
    meas tran st when v(xdut.latch_t)=$vmid rise=1 td=$t
    meas tran sc when v(xdut.latch_c)=$vmid fall=1 td=$t
    meas tran ec when v(xdut.edge_c)=$vmid fall=1 td=$t
    let et = ec
  else
    meas tran st when v(xdut.latch_t)=$vmid fall=1 td=$t
    meas tran sc when v(xdut.latch_c)=$vmid rise=1 td=$t
    meas tran et when v(xdut.edge_t)=$vmid fall=1 td=$t
    let ec = et
  end
  if min(min(st, sc), min(et, ec)) < ref
    let missing = missing + 1
  end
  if n < 5
    if even = 0
      let open_even = open_even + (ec - ref)/2
    else
      let open_odd = open_odd + (et - ref)/2
    end
  end
  let crossing_max = max(crossing_max, abs(st - sc)*1e12)
  let a = (on_n - ref)*1e12
  let b = (on_p - ref)*1e12
  let c = (off_n - ref)*1e12
  let d = (off_p - ref)*1e12
  let e = (open[n] - phase[n])*1e12
  echo "boundary $&k after CLK: INT on $&a ps, INTB on $&b ps, slot $p INT off $&c ps, INTB off $&d ps, gap $&gap ps, opens $&e ps after the phase edge"
  let n = n + 1
end
let splitter_skew_ps = abs(open_even - open_odd)*1e12
let latch_crossing_ps = crossing_max
let int_gap_min_ps = gap_min
let int_gap_max_ps = gap_max
let boundary_lag_min_ps = lag_min
let boundary_lag_max_ps = lag_max
echo "splitter_skew_ps = $&splitter_skew_ps"
echo "latch_crossing_ps = $&latch_crossing_ps"
echo "int_gap_min_ps = $&int_gap_min_ps"
echo "int_gap_max_ps = $&int_gap_max_ps"
echo "boundary_lag_min_ps = $&boundary_lag_min_ps"
echo "boundary_lag_max_ps = $&boundary_lag_max_ps"

* Compare the early and late windows of each pair
* A window runs from the opening of its steering NMOS to the next one, where the Gm's
* charge moves on.
let w0 = (nopen[2] - nopen[1])*1e12
let w1 = (nopen[3] - nopen[2])*1e12
let w2 = (nopen[4] - nopen[3])*1e12
let w3 = (nopen[5] - nopen[4])*1e12
echo "windows: C1 $&w0 ps, C2 $&w1 ps, C3 $&w2 ps, C4 $&w3 ps"
let window_diff_ps = max(abs(w0 - w1), abs(w2 - w3))
echo "window_diff_ps = $&window_diff_ps"

* Measure the strobe in the hold slots 0 and 2
let st_up = vector(2)
let st_dn = vector(2)
let delay_min = 1e6
let delay_max = -1e6
let from_clk_max = -1e6
let from_clk_min = 1e6
let eval_min = 1e6
let n = 0
repeat 2
  let b = 1 + 2*n
  let t = clk_edge[b] - 10p
  set t = "$&t"
  let up = 0
  let dn = 0
  meas tran up when v(strobe)=$vmid rise=1 td=$t
  let t = up
  set t = "$&t"
  meas tran dn when v(strobe)=$vmid fall=1 td=$t
  if up < clk_edge[b]
    let missing = missing + 1
  end
  if dn < up
    let missing = missing + 1
  end
  let st_up[n] = up
  let st_dn[n] = dn
  let delay_min = min(delay_min, (up - close[b])*1e12)
  let delay_max = max(delay_max, (up - close[b])*1e12)
  let from_clk_min = min(from_clk_min, (up - clk_edge[b])*1e12)
  let from_clk_max = max(from_clk_max, (up - clk_edge[b])*1e12)
  let eval_min = min(eval_min, (dn - up)*1e12)
  let a = (up - clk_edge[b])*1e12
  let c = (dn - clk_edge[b + 1])*1e12
  let slot = 2*n
  echo "strobe in slot $&slot: rises $&a ps after CLK, falls $&c ps after the next CLK edge"
  let n = n + 1
end
let strobe_delay_min_ps = delay_min
let strobe_delay_max_ps = delay_max
let strobe_clk_min_ps = from_clk_min
let strobe_clk_max_ps = from_clk_max
let strobe_width_ps = eval_min
echo "strobe_delay_min_ps = $&strobe_delay_min_ps"
echo "strobe_delay_max_ps = $&strobe_delay_max_ps"
echo "strobe_clk_min_ps = $&strobe_clk_min_ps"
echo "strobe_clk_max_ps = $&strobe_clk_max_ps"
echo "strobe_width_ps = $&strobe_width_ps"

* Measure the mux at CLK edges 2 and 4
* Pair B leaves and pair A joins at edge 2, the other way round at edge 4.
let t = clk_edge[3] - 10p
set t = "$&t"
let b_off_n = 0
let b_off_p = 0
let a_on_n = 0
let a_on_p = 0
meas tran b_off_n when v(selb)=$vmid fall=1 td=$t
meas tran b_off_p when v(selbb)=$vmid rise=1 td=$t
meas tran a_on_n when v(sela)=$vmid rise=1 td=$t
meas tran a_on_p when v(selab)=$vmid fall=1 td=$t
let t = clk_edge[5] - 10p
set t = "$&t"
let a_off_n = 0
let a_off_p = 0
let b_on_n = 0
let b_on_p = 0
meas tran a_off_n when v(sela)=$vmid fall=1 td=$t
meas tran a_off_p when v(selab)=$vmid rise=1 td=$t
meas tran b_on_n when v(selb)=$vmid rise=1 td=$t
meas tran b_on_p when v(selbb)=$vmid fall=1 td=$t
if min(min(b_off_n, b_off_p), min(a_on_n, a_on_p)) < clk_edge[3]
  let missing = missing + 1
end
if min(min(a_off_n, a_off_p), min(b_on_n, b_on_p)) < clk_edge[5]
  let missing = missing + 1
end
let b_release = max(b_off_n, b_off_p)
let a_join = min(a_on_n, a_on_p)
let a_release = max(a_off_n, a_off_p)
let b_join = min(b_on_n, b_on_p)
let l1 = (b_release - clk_edge[3])*1e12
let l2 = (a_join - clk_edge[3])*1e12
let l3 = (a_release - clk_edge[5])*1e12
let l4 = (b_join - clk_edge[5])*1e12
echo "mux at CLK edge 2: pair B released $&l1 ps, pair A joined $&l2 ps after CLK"
echo "mux at CLK edge 0: pair A released $&l3 ps, pair B joined $&l4 ps after CLK"
let sel_gap_min_ps = min(a_join - b_release, b_join - a_release)*1e12
let join_strobe_lead_ps = min(st_up[1] - a_join, st_up[0] + 1.6n - b_join)*1e12
echo "sel_gap_min_ps = $&sel_gap_min_ps"
echo "join_strobe_lead_ps = $&join_strobe_lead_ps"

* Measure the resets
* C1 and C3 are reset in the slot before their own, C2 and C4 from the same time up to
* their own slot. The settling error is taken where RSTB has risen by 2% of VDD, ahead
* of the step that the switch couples in as it opens, and that step, up to the slot's
* opening, is reported on its own.
let rst_on = vector(4)
let rst_off = vector(4)
let width_min = 1e6
let lead_min = 1e6
let lead_max = -1e6
let error_max = 0
let kick = vector(4)
let n = 0
repeat 4
  set k = "$&n"
  let s = 0
  let e = n + 1
  if n = 1
    let s = 0
    let e = 2
  end
  if n = 0
    let e = 1
  end
  if n > 1
    let s = 2
  end
  let t = clk_edge[s] - 10p
  set t = "$&t"
  let rst_dn = 0
  meas tran rst_dn when v(rstb$k)=$vmid fall=1 td=$t
  let t = clk_edge[e] - 10p
  set t = "$&t"
  let rst_up = 0
  meas tran rst_up when v(rstb$k)=$vmid rise=1 td=$t
  if rst_dn < clk_edge[s]
    let missing = missing + 1
  end
  if rst_up < clk_edge[e]
    let missing = missing + 1
  end
  let rst_on[n] = rst_dn
  let rst_off[n] = rst_up
  let t = clk_edge[e] - 10p
  set t = "$&t"
  let rst_edge = 0
  meas tran rst_edge when v(rstb$k)=$vquiet rise=1 td=$t
  if rst_edge > rst_up
    let missing = missing + 1
  end
  let t = rst_edge
  set t = "$&t"
  let vc = 0
  meas tran vc find v(c$k) at=$t
  let t = open[e]
  set t = "$&t"
  let vo = 0
  meas tran vo find v(c$k) at=$t
  let width = (rst_up - rst_dn)*1e12
  let lead = (open[e] - rst_up)*1e12
  let shortfall = (v(vdd)[0] - vc)*1e3
  let error = max(0, shortfall)
  let kick[n] = (vo - vc)*1e3
  let width_min = min(width_min, width)
  let lead_min = min(lead_min, lead)
  let lead_max = max(lead_max, lead)
  let error_max = max(error_max, error)
  let a = (rst_dn - clk_edge[s])*1e12
  let c = (rst_up - clk_edge[e])*1e12
  let cap = n + 1
  let h = kick[n]
  echo "reset of C$&cap: starts $&a ps after a CLK edge, ends $&c ps after the slot's CLK edge, $&lead ps ahead of the slot, width $&width ps, $&shortfall mV below VDD before release, release step $&h mV"
  let n = n + 1
end
let reset_width_min_ps = width_min
let reset_lead_min_ps = lead_min
let reset_lead_max_ps = lead_max
let reset_error_mv = error_max
echo "reset_width_min_ps = $&reset_width_min_ps"
echo "reset_lead_min_ps = $&reset_lead_min_ps"
echo "reset_lead_max_ps = $&reset_lead_max_ps"
echo "reset_error_mv = $&reset_error_mv"
let reset_step_mv = vecmax(abs(kick))
let reset_step_diff_mv = max(abs(kick[0] - kick[1]), abs(kick[2] - kick[3]))
echo "reset_step_mv = $&reset_step_mv"
echo "reset_step_diff_mv = $&reset_step_diff_mv"

* Check the order of events in both hold slots
* Late gate closes, strobe rises, strobe falls, both resets of the pair start with the
* mux still on, the mux releases the pair, the other pair joins, and the early
* capacitor's reset ends before its slot opens.
let order = 1
let pair_reset = min(rst_on[0], rst_on[1]) + 1.6n
let other_reset = min(rst_on[2], rst_on[3])
if st_up[1] < close[3]
  let order = 0
end
if st_dn[1] > pair_reset
  let order = 0
end
if pair_reset > a_release
  let order = 0
end
if a_release > b_join
  let order = 0
end
if rst_off[0] + 1.6n > open[5]
  let order = 0
end
if a_release > open[5]
  let order = 0
end
if st_up[0] < close[1]
  let order = 0
end
if st_dn[0] > other_reset
  let order = 0
end
if other_reset > b_release
  let order = 0
end
if b_release > a_join
  let order = 0
end
if rst_off[2] > open[3]
  let order = 0
end
if b_release > open[3]
  let order = 0
end
if rst_off[1] > open[2]
  let order = 0
end
if rst_off[3] > open[4]
  let order = 0
end
let event_order_ok = order
let mux_after_reset_ps = min(a_release - pair_reset, b_release - other_reset)*1e12
echo "mux_after_reset_ps = $&mux_after_reset_ps"
echo "event_order_ok = $&event_order_ok"

* Report the supply power over one period
let tend = tm + 4*tslot
meas tran idec avg i(vdec) from=$&tm to=$&tend
let decoder_uw = -idec*v(vdd)[0]*1e6
echo "decoder_uw = $&decoder_uw"
echo "meas_missing = $&missing"
.endc

.end
