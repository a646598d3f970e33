driver_timing: unit and sign edges against the clock pin
.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.param vdd=1.8
.param dv=0.02
.param dx=0.01

* supplies: lines and clock, slices, code buffers
vdrv vdd 0 {vdd}
vcore vcore 0 {vdd}
vlines vlines 0 {vdd}

* clock through 50 ohm, rising edges at 1, 6, 11, 16 and 21 ns
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_source clk 50
xclock clk clk_local vdd 0 clock_buffer
cwclk clk_local 0 40f

* code and sign change 2.5 ns after a rising edge: high from edge 3 to edge 5
vcode code_source 0 pulse(0 {vdd} 8.5n 100p 100p 9.9n 40n)
xbufcode code_source 0 0 vlines vlines code sky130_fd_sc_hd__buf_2
xbufsign code_source 0 0 vlines vlines sign sky130_fd_sc_hd__buf_2

* trip point from a replica slice with its switches on, as the channel biases g and x
xreplica vcm vcm vcore 0 vcore 0 slice

* two unit lines with one code, so that the slice bias transients cancel in the difference
xunita code clk_local qa qa_b vdd 0 driver
xunitb code clk_local qb qb_b vdd 0 driver
xlasta qa qa_b ena ena_b vdd 0 driver_last
xlastb qb qb_b enb enb_b vdd 0 driver_last
xslicea ga xa ena ena_b vcore 0 slice
xsliceb gb xb enb enb_b vcore 0 slice
ega ga 0 vol='v(vcm)+dv'
egb gb 0 vol='v(vcm)-dv'
exa xa_bias 0 vol='v(vcm)'
exb xb_bias 0 vol='v(vcm)'
vxa xa xa_bias 0
vxb xb xb_bias 0

* two sign lines, inp and inn offset either way from x
xsigna sign clk_local sa sa_b vdd 0 driver strength=3
xsignb sign clk_local sb sb_b vdd 0 driver strength=3
xsignlasta sa sa_b spa sna vdd 0 driver_sign_last
xsignlastb sb sb_b spb snb vdd 0 driver_sign_last
xcomma xca inpa inna spa sna 0 commutator
xcommb xcb inpb innb spb snb 0 commutator
exca xca 0 vol='v(vcm)'
excb xcb 0 vol='v(vcm)'
ecomma comma_bias 0 vol='v(vcm)+dx'
ecommb commb_bias 0 vol='v(vcm)-dx'
vinpa inpa comma_bias 0
vinna inna comma_bias 0
vinpb inpb commb_bias 0
vinnb innb commb_bias 0

* the other ten flip-flops on the clock line
xidle0 0 clk_local qi0 qi0_b vdd 0 driver
xidle1 0 clk_local qi1 qi1_b vdd 0 driver
xidle2 0 clk_local qi2 qi2_b vdd 0 driver
xidle3 0 clk_local qi3 qi3_b vdd 0 driver
xidle4 0 clk_local qi4 qi4_b vdd 0 driver
xidle5 0 clk_local qi5 qi5_b vdd 0 driver
xidle6 0 clk_local qi6 qi6_b vdd 0 driver
xidle7 0 clk_local qi7 qi7_b vdd 0 driver
xidle8 0 clk_local qi8 qi8_b vdd 0 driver
xidle9 0 clk_local qi9 qi9_b vdd 0 driver

* wire loads: code lines of about 100 um to the core, last stages beside their loads
cwqa qa 0 10f
cwqab qa_b 0 10f
cwqb qb 0 10f
cwqbb qb_b 0 10f
cwsa sa 0 10f
cwsab sa_b 0 10f
cwsb sb 0 10f
cwsbb sb_b 0 10f
cwena ena 0 9f
cwenab ena_b 0 9f
cwenb enb 0 9f
cwenbb enb_b 0 9f
cwspa spa 0 26f
cwsna sna 0 25f
cwspb spb 0 26f
cwsnb snb 0 25f

.control
set num_threads=1
save v(clk) v(vdd) v(vcm) v(ena) v(ena_b) v(spa) v(sna) i(vxa) i(vxb) i(vinpa) i(vinpb) i(vinna) i(vinnb) i(vdrv)
tran 5p 23.5n 0 10p

let vsup = v(vdd)[0]
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let failed = 0

* unit current and switch conductances, each against its on value
let iu = i(vxa) - i(vxb)
let gp = i(vinpa) - i(vinpb)
let gn = i(vinna) - i(vinnb)
meas tran iu_on avg iu from=14n to=15.5n
meas tran gp_on avg gp from=8n to=10.5n
meas tran gn_on avg gn from=14n to=15.5n
let un = iu/iu_on
let pn = gp/gp_on
let nn = gn/gn_on
let ds = v(spa) - v(sna)

* each result starts at -1, so a measure that finds no crossing leaves -1 behind
let t_clk3 = -1
let t_clk5 = -1
let t_on = -1
let t_off = -1
let t_sign3 = -1
let t_sign5 = -1
let t_break3 = -1
let t_make3 = -1
let t_break5 = -1
let t_make5 = -1
let r_en_rise = -1
let r_en_fall = -1
let r_enb_rise = -1
let r_enb_fall = -1
let r_sp_rise = -1
let r_sp_fall = -1
let r_sn_rise = -1
let r_sn_fall = -1
let t_en3 = -1
let t_enb3 = -1
let t_en5 = -1
let t_enb5 = -1

* clock pin edges
meas tran t_clk3 when v(clk)=$&v50 rise=1 from=10.5n to=12n
meas tran t_clk5 when v(clk)=$&v50 rise=1 from=20.5n to=22n

* unit current: half-value crossings, and the instants that give the same charge as an ideal step
let t_a3 = t_clk3 + 100p
let t_b3 = t_clk3 + 1.5n
let t_a5 = t_clk5 + 100p
let t_b5 = t_clk5 + 1.5n
meas tran q_on integ un from=$&t_a3 to=$&t_b3
meas tran q_off integ un from=$&t_a5 to=$&t_b5
meas tran t_on when un=0.5 cross=1 from=11n to=13n
meas tran t_off when un=0.5 cross=1 from=21n to=23n

* switch gates
meas tran t_en3 when v(ena)=$&v50 cross=1 from=11n to=13n
meas tran t_enb3 when v(ena_b)=$&v50 cross=1 from=11n to=13n
meas tran t_en5 when v(ena)=$&v50 cross=1 from=21n to=23n
meas tran t_enb5 when v(ena_b)=$&v50 cross=1 from=21n to=23n

* sign: gate crossing, and half conductance of the switch that breaks and the one that makes
meas tran t_sign3 when ds=0 cross=1 from=11n to=13n
meas tran t_sign5 when ds=0 cross=1 from=21n to=23n
meas tran t_break3 when pn=0.5 cross=1 from=11n to=13n
meas tran t_make3 when nn=0.5 cross=1 from=11n to=13n
meas tran t_break5 when nn=0.5 cross=1 from=21n to=23n
meas tran t_make5 when pn=0.5 cross=1 from=21n to=23n

* last-stage ramps, 20 to 80 %
meas tran r_en_rise trig v(ena) val=$&v20 rise=1 td=11n targ v(ena) val=$&v80 rise=1 td=11n
meas tran r_enb_fall trig v(ena_b) val=$&v80 fall=1 td=11n targ v(ena_b) val=$&v20 fall=1 td=11n
meas tran r_en_fall trig v(ena) val=$&v80 fall=1 td=21n targ v(ena) val=$&v20 fall=1 td=21n
meas tran r_enb_rise trig v(ena_b) val=$&v20 rise=1 td=21n targ v(ena_b) val=$&v80 rise=1 td=21n
meas tran r_sp_fall trig v(spa) val=$&v80 fall=1 td=11n targ v(spa) val=$&v20 fall=1 td=11n
meas tran r_sn_rise trig v(sna) val=$&v20 rise=1 td=11n targ v(sna) val=$&v80 rise=1 td=11n
meas tran r_sp_rise trig v(spa) val=$&v20 rise=1 td=21n targ v(spa) val=$&v80 rise=1 td=21n
meas tran r_sn_fall trig v(sna) val=$&v80 fall=1 td=21n targ v(sna) val=$&v20 fall=1 td=21n

* code held at edges 2 and 4: switch gates must stay at their rails
meas tran en_low_max max v(ena) from=5.5n to=8n
meas tran enb_high_min min v(ena_b) from=5.5n to=8n
meas tran en_high_min min v(ena) from=15.5n to=18n
meas tran enb_low_max max v(ena_b) from=15.5n to=18n

* supply of the 14 lines and the clock buffer: one held cycle, then the cycle with four lines switching
meas tran i_held avg i(vdrv) from=5.5n to=10.5n
meas tran i_switch avg i(vdrv) from=10.5n to=15.5n

let checks = vector(22)
let checks[0] = t_clk3
let checks[1] = t_clk5
let checks[2] = t_on
let checks[3] = t_off
let checks[4] = t_sign3
let checks[5] = t_sign5
let checks[6] = t_break3
let checks[7] = t_make3
let checks[8] = t_break5
let checks[9] = t_make5
let checks[10] = r_en_rise
let checks[11] = r_en_fall
let checks[12] = r_enb_rise
let checks[13] = r_enb_fall
let checks[14] = r_sp_rise
let checks[15] = r_sp_fall
let checks[16] = r_sn_rise
let checks[17] = r_sn_fall
let checks[18] = t_en3
let checks[19] = t_enb3
let checks[20] = t_en5
let checks[21] = t_enb5
let k = 0
while k < 22
  if checks[k] < 0
    let failed = failed + 1
    echo failed measure $&k
  end
  let k = k + 1
end
echo meas_failures = $&failed

if failed = 0
  let on_delay_ps = (t_on - t_clk3)*1e12
  let off_delay_ps = (t_off - t_clk5)*1e12
  let pulse_error_ps = off_delay_ps - on_delay_ps
  let on_charge_ps = (t_b3 - q_on - t_clk3)*1e12
  let off_charge_ps = (t_a5 + q_off - t_clk5)*1e12
  let pulse_charge_error_ps = off_charge_ps - on_charge_ps
  let vcm_v = v(vcm)[length(v(vcm)) - 1]
  let sign_rise_delay_ps = (t_sign3 - t_clk3)*1e12
  let sign_fall_delay_ps = (t_sign5 - t_clk5)*1e12
  let sign_delay_ps = 0.5*(sign_rise_delay_ps + sign_fall_delay_ps)
  let sign_gap_rise_ps = (t_make3 - t_break3)*1e12
  let sign_gap_fall_ps = (t_make5 - t_break5)*1e12
  let sign_gap_ps = sign_gap_rise_ps
  if abs(sign_gap_fall_ps) > abs(sign_gap_rise_ps)
    let sign_gap_ps = sign_gap_fall_ps
  end
  let edges = vector(4)
  let edges[0] = on_delay_ps
  let edges[1] = off_delay_ps
  let edges[2] = sign_rise_delay_ps
  let edges[3] = sign_fall_delay_ps
  let spread_ps = maximum(edges) - minimum(edges)
  let ramps = vector(8)
  let ramps[0] = r_en_rise
  let ramps[1] = r_en_fall
  let ramps[2] = r_enb_rise
  let ramps[3] = r_enb_fall
  let ramps[4] = r_sp_rise
  let ramps[5] = r_sp_fall
  let ramps[6] = r_sn_rise
  let ramps[7] = r_sn_fall
  let ramp_ps = maximum(ramps)*1e12
  let en_delay_rise_ps = (t_en3 - t_clk3)*1e12
  let enb_delay_fall_ps = (t_enb3 - t_clk3)*1e12
  let en_delay_fall_ps = (t_en5 - t_clk5)*1e12
  let enb_delay_rise_ps = (t_enb5 - t_clk5)*1e12
  let glitches = vector(4)
  let glitches[0] = en_low_max
  let glitches[1] = vsup - enb_high_min
  let glitches[2] = vsup - en_high_min
  let glitches[3] = enb_low_max
  let glitch_mv = maximum(glitches)*1e3
  let idd_held_ua = -i_held*1e6
  let q_edge_fc = -(i_switch - i_held)*5e-9/4*1e15
  let idd_toggle_ua = idd_held_ua + 14*q_edge_fc*1e-15*200e6*1e6
  echo on_delay_ps = $&on_delay_ps
  echo off_delay_ps = $&off_delay_ps
  echo pulse_error_ps = $&pulse_error_ps
  echo on_charge_ps = $&on_charge_ps
  echo off_charge_ps = $&off_charge_ps
  echo pulse_charge_error_ps = $&pulse_charge_error_ps
  echo vcm_v = $&vcm_v
  echo sign_delay_ps = $&sign_delay_ps
  echo sign_rise_delay_ps = $&sign_rise_delay_ps
  echo sign_fall_delay_ps = $&sign_fall_delay_ps
  echo sign_gap_ps = $&sign_gap_ps
  echo sign_gap_rise_ps = $&sign_gap_rise_ps
  echo sign_gap_fall_ps = $&sign_gap_fall_ps
  echo spread_ps = $&spread_ps
  echo ramp_ps = $&ramp_ps
  echo en_delay_rise_ps = $&en_delay_rise_ps
  echo enb_delay_fall_ps = $&enb_delay_fall_ps
  echo en_delay_fall_ps = $&en_delay_fall_ps
  echo enb_delay_rise_ps = $&enb_delay_rise_ps
  echo glitch_mv = $&glitch_mv
  echo idd_held_ua = $&idd_held_ua
  echo q_edge_fc = $&q_edge_fc
  echo idd_toggle_ua = $&idd_toggle_ua
end
.endc
.end
